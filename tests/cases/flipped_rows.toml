kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_pmos"
w = "1u"
l = "0.3u"
ng = 1
pattern = {generator = "interdigitated", devices = ["A"], units = 3, rows = 4, dummy_ends = 1}
keep_apart = [["X", "OUT"]]
flip_rows = true

[nets]
A = {d = "OUT", g = "X", s = "VDD"}
