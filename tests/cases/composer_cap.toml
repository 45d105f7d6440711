kit = "ihp-sg13g2"
primitive = "cmim_array"
device = "cap_cmim"
w = "5u"
l = "5u"
units = 1
columns = 1
nets = {top = "PLUS", bottom = "MINUS"}
