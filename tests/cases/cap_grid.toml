kit = "ihp-sg13g2"
primitive = "cmim_array"
device = "cap_cmim"
w = "3u"
l = "4u"
units = 5
columns = 2
nets = {top = "PLUS", bottom = "MINUS"}
