kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_nmos"
w = "1u"
l = "0.5u"
ng = 1
pattern = {generator = "common_centroid", devices = ["A", "B"], units = 2, dummy_ring = 1}

[nets]
A = {d = "DA", g = "GA", s = "S"}
B = {d = "DB", g = "GB", s = "S"}
