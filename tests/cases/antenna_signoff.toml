include = "tests/cases/antenna_signoff.limits.toml"

[library]
cells = ["first", "second", "held"]
layout = "build/gds/{cell}.gds"
schematic = "netlists/{cell}.spice"

# Takes the library's layout away
[[cell]]
name = "held"
layout = ""

[[cell]]
name = "block"
layout = "build/block/block_top.gds"

# Takes the library's layout
[[cell]]
name = "extra"

[[cell]]
name = "undrawn"
layout = ""
