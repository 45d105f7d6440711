kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_nmos"
w = "1u"
l = "0.5u"
ng = 1
pattern = {generator = "interdigitated", devices = ["A", "B"], units = 2, rows = 2, dummy_ends = 1}

[nets]
A = {d = "DA", g = "GA", s = "S"}
B = {d = "DB", g = "GB", s = "S"}
