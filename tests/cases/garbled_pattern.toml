kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_pmos"
w = "1u"
l = "0.13u"
ng = 2
pattern_file = "garbled.pattern"

[nets]
A = {d = "DA", g = "GA", s = "S"}
B = {d = "DB", g = "GB", s = "S"}
