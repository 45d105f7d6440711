kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_nmos"
w = "1u"
l = "0.5u"
ng = 1
pattern = {generator = "centre", devices = ["A", "B"], side = 3, dummy_ring = 1}

[nets]
A = {d = "G", g = "G", s = "VSS"}
B = {d = "D", g = "G", s = "S"}
