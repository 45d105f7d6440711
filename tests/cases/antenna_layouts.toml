# Boxes are x1, y1, x2, y2 in um. The device's boxes go into a subcell
# placed at the origin and each case's wiring into the top cell, so the deck
# must join a gate to its antenna across the hierarchy, as in a built cell.
#
# The gate is 0.5 um by 0.5 um, 0.25 um2, with no diffusion on its net. The
# kit's limit is a ratio of 200 both for GatPoly over field oxide (Ant.a)
# and for cumulative metal without a protection diode (Ant.b), and the deck
# reports Ant.b once for each level from the metal up to TopMetal2.

[device]
activ = [[0, 0, 2, 0.5]]
gatpoly = [[0.75, 0, 1.25, 1]]
cont = [[0.92, 0.72, 1.08, 0.88]]
metal1 = [[0.8, 0.65, 1.2, 0.95]]

# 2 um of Metal1, a ratio of 2.9
[[case]]
name = "clean"
wiring = {metal1 = [[1.2, 0.65, 3.2, 0.95]]}
errors = 0

# 200 um of Metal1, 60.12 um2 with the pad, a ratio of 240.5
[[case]]
name = "metal1_antenna"
wiring = {metal1 = [[1.2, 0.65, 201.2, 0.95]]}
errors = 7
worst = "Ant.b_Metal1"
message = "7 antenna errors (Ant.b_Metal1 1, Ant.b_Metal2 1, Ant.b_Metal3 1, Ant.b_Metal4 1, Ant.b_Metal5 1, Ant.b_TopMetal1 1, Ant.b_TopMetal2 1), the first Ant.b_Metal1 marker spanning (0.750, 0.000) to (1.250, 0.500) um in cell metal1_antenna"

# GatPoly over field 0.5 um by 100.5 um, a ratio of 201
[[case]]
name = "gatpoly_just_past"
wiring = {gatpoly = [[0.75, 0.5, 1.25, 101]]}
errors = 1
worst = "Ant.a"

# GatPoly over field 0.5 um by 99.5 um, a ratio of 199
[[case]]
name = "gatpoly_just_under"
wiring = {gatpoly = [[0.75, 0.5, 1.25, 100]]}
errors = 0
