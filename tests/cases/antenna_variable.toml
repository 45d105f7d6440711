kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["first"]
layout = "$PDK_ROOT/gds/{cell}.gds"
