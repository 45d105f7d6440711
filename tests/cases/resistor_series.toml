kit = "ihp-sg13g2"
primitive = "rppd_array"
device = "rppd"
w = "0.5u"
l = "2u"
units = 3
strap = "series"
nets = {a = "A", b = "B"}
