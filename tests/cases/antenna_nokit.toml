kind = "analog"
kit = "nokit"

[library]
cells = ["first"]
layout = "build/gds/{cell}.gds"
