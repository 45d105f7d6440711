kit = "ihp-sg13g2"
primitive = "current_mirror"
device = "sg13_lv_nmos"
w = "1u"
l = "0.5u"
ng = 1
pattern = {generator = "mirror", devices = ["A", "B"], units = [1, 2], dummy_ring = 1}

[nets]
A = {d = "VBN", g = "VBN", s = "VSS"}
B = {d = "IOUT", g = "VBN", s = "VSS"}
