kit = "ihp-sg13g2"
primitive = "current_mirror"
device = "sg13_lv_pmos"
w = "1u"
l = "0.5u"
ng = 1
pattern = {generator = "mirror", devices = ["A", "B"], units = [2, 4], dummy_ends = 1}

[nets]
A = {d = "VBP", g = "VBP", s = "VDD"}
B = {d = "IOUT", g = "VBP", s = "VDD"}
