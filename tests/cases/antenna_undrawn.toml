kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "block"
layout = ""
