kit = "ihp-sg13g2"
primitive = "diff_pair"
device = "sg13_lv_nmos"
w = "1u"
l = "0.5u"
ng = 1
pattern = {generator = "common_centroid", devices = ["A", "B"], units = 2, dummy_ring = 1}

[nets]
A = {d = "D1", g = "INP", s = "TAIL"}
B = {d = "D2", g = "INN", s = "TAIL"}
