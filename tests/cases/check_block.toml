# A block of two matched arrays for the block's layout checks. Every array
# net takes another name in the block, so a check that skipped the mapping
# would find no device of the design.
kit = "ihp-sg13g2"
block = "check_block"
ports = ["VDD", "VSS", "OUT", "TAP", "SP"]

[layout]
rows = [0, 31]
pins = {OUT = 1, TAP = 1, SP = 1}

[instances.XCENTRE]
cell = "check_centre"
nets = {G = "BIAS", D = "OUT", S = "TAP", VSS = "VSS"}
place = [0, 0]
orientation = "R0"

# Mirrored, so that its rows run the other way up
[instances.XPAIR]
cell = "check_pmos_pair"
nets = {DA = "BIAS", GA = "GP", DB = "OUT", GB = "GP", S = "SP", VDD = "VDD"}
place = [0, 31]
orientation = "MX"
