kit = "ihp-sg13g2"
block = "two_nmos_block"
ports = ["OUT1", "OUT2", "G", "VSS"]

[instances.XLEFT]
cell = "small_nmos"
nets = {DA = "OUT1", G = "G", DB = "MID", VSS = "VSS"}

[instances.XLOAD]
cell = "resistor_series"
nets = {A = "MID", B = "VSS", VSS = "VSS"}

[instances.XRIGHT]
cell = "small_nmos"
nets = {DA = "MID", G = "G", DB = "OUT2", VSS = "VSS"}
