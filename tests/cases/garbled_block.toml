kit = "ihp-sg13g2"
block = "garbled_block"
ports = ["OUT1", "VSS"

[instances.XLEFT]
cell = "small_nmos"
