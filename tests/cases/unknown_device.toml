kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_nmos_x"
w = "1u"
l = "0.5u"
ng = 1
pattern = {generator = "interdigitated", devices = ["A", "B"], units = 1, dummy_ring = 1}

[nets]
A = {d = "DA", g = "G", s = "VSS"}
B = {d = "DB", g = "G", s = "VSS"}
