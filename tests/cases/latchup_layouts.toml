# Written layouts for the LU.b measurement. Boxes are [left, bottom, right, top]
# in um on the tiler's layers. A substrate tie is Activ under pSD, so every tie
# box is drawn on both activ and psd. A case without largest_um has no N+ area.

# LIMIT

[[case]]
name = "tie_at_19_99_um"
activ = [[0, 0, 1, 1], [19.99, 0, 20.99, 1]]
psd = [[19.99, 0, 20.99, 1]]
largest_um = 19.99

[[case]]
name = "tie_at_20_01_um"
activ = [[0, 0, 1, 1], [20.01, 0, 21.01, 1]]
psd = [[20.01, 0, 21.01, 1]]
largest_um = 20.01
fails = "lies 20.010 um from the nearest substrate tie, above 20 um"

[[case]]
name = "tie_at_20_um"
activ = [[0, 0, 1, 1], [20, 0, 21, 1]]
psd = [[20, 0, 21, 1]]
largest_um = 20.0

# WORST POINT OFF THE VERTICES

# Ties close both ends of a 36 um strip, whose middle is 18 um from each
[[case]]
name = "strip_between_ties"
activ = [[-1, 0, 37, 0.5]]
psd = [[-1, 0, 0, 0.5], [36, 0, 37, 0.5]]
largest_um = 18.0

# The kit's deck passes this strip, as both of its ends touch a tie
[[case]]
name = "long_strip_between_ties"
activ = [[-1, 0, 43, 0.5]]
psd = [[-1, 0, 0, 0.5], [42, 0, 43, 0.5]]
largest_um = 21.0
fails = "N+ at (21.000, "

# The middle of the top edge, (12, 10), is a 9-12-15 right triangle from the
# corner of each tie
[[case]]
name = "edge_middle_between_two_ties"
activ = [[0, 0, 24, 10], [2, -3, 3, -2], [21, -3, 22, -2]]
psd = [[2, -3, 3, -2], [21, -3, 22, -2]]
largest_um = 15.0

# The centre (30, 30) lies on no edge and is 25 um from three ties: square on
# from the top one, and 24-7-25 right triangles from the corners of the others
[[case]]
name = "centre_of_three_ties"
activ = [[25, 25, 35, 35], [29, 55, 31, 56], [54, 22, 55, 23], [5, 22, 6, 23]]
psd = [[29, 55, 31, 56], [54, 22, 55, 23], [5, 22, 6, 23]]
largest_um = 25.0
fails = "N+ at (30.000, 30.000) um lies 25.000 um"

# The same on a 20 um circle, with 16-12-20 right triangles
[[case]]
name = "centre_of_three_ties_at_limit"
activ = [[25, 25, 35, 35], [29, 50, 31, 51], [46, 17, 47, 18], [13, 17, 14, 18]]
psd = [[29, 50, 31, 51], [46, 17, 47, 18], [13, 17, 14, 18]]
largest_um = 20.0

# UNEQUAL PAIRS, EACH IN BOTH ORDERS

# One tie at [0, 0, 1, 1]. The far corner of the nearer N+ box is a 12-16-20
# right triangle from the tie's corner, that of the farther a 15-20-25 one.
[[case]]
name = "nearer_nplus_first"
activ = [[-12, -16, -11, -15], [15, 20, 16, 21], [0, 0, 1, 1]]
psd = [[0, 0, 1, 1]]
largest_um = 25.0
fails = "N+ at (16.000, 21.000) um lies 25.000 um"

[[case]]
name = "farther_nplus_first"
activ = [[15, 20, 16, 21], [-12, -16, -11, -15], [0, 0, 1, 1]]
psd = [[0, 0, 1, 1]]
largest_um = 25.0
fails = "N+ at (16.000, 21.000) um lies 25.000 um"

# N+ at [0, 0, 1, 1] has a tie 5 um to its left and one 8 um to its right, so
# its right edge is 6 um from the nearer tie
[[case]]
name = "nearer_tie_first"
activ = [[0, 0, 1, 1], [-6, 0, -5, 1], [9, 0, 10, 1]]
psd = [[-6, 0, -5, 1], [9, 0, 10, 1]]
largest_um = 6.0

[[case]]
name = "farther_tie_first"
activ = [[9, 0, 10, 1], [-6, 0, -5, 1], [0, 0, 1, 1]]
psd = [[9, 0, 10, 1], [-6, 0, -5, 1]]
largest_um = 6.0

# LAYER DERIVATIONS

# One tie at [0, 0, 1, 1] and N+ at [2, 0, 3, 1], whose right edge is 2 um away.
# The Activ box far to the right must not count as N+.
[[case]]
name = "nplus_in_nwell_is_ignored"
activ = [[0, 0, 1, 1], [2, 0, 3, 1], [50, 0, 51, 1]]
psd = [[0, 0, 1, 1]]
nwell = [[49, -1, 52, 2]]
largest_um = 2.0

[[case]]
name = "nplus_under_pwell_block_is_ignored"
activ = [[0, 0, 1, 1], [2, 0, 3, 1], [50, 0, 51, 1]]
psd = [[0, 0, 1, 1]]
pwell_block = [[49, -1, 52, 2]]
largest_um = 2.0

[[case]]
name = "activ_under_psd_is_no_nplus"
activ = [[0, 0, 1, 1], [2, 0, 3, 1], [50, 0, 51, 1]]
psd = [[0, 0, 1, 1], [50, 0, 51, 1]]
largest_um = 2.0

[[case]]
name = "activ_under_nsd_block_is_no_nplus"
activ = [[0, 0, 1, 1], [2, 0, 3, 1], [50, 0, 51, 1]]
psd = [[0, 0, 1, 1]]
nsd_block = [[49, -1, 52, 2]]
largest_um = 2.0

# Only the part left of the n-well, up to x = 10, is measured
[[case]]
name = "nplus_half_in_nwell"
activ = [[0, 0, 1, 1], [2, 0, 30, 1]]
psd = [[0, 0, 1, 1]]
nwell = [[10, -1, 31, 2]]
largest_um = 9.0

# N+ at [0, 0, 1, 1] with a tie 3 um to its left that must not count, and one
# 10 um to its right
[[case]]
name = "tie_in_nwell_is_no_tie"
activ = [[0, 0, 1, 1], [-4, 0, -3, 1], [10, 0, 11, 1]]
psd = [[-4, 0, -3, 1], [10, 0, 11, 1]]
nwell = [[-5, -1, -2, 2]]
largest_um = 10.0

[[case]]
name = "tie_under_pwell_block_is_no_tie"
activ = [[0, 0, 1, 1], [-4, 0, -3, 1], [10, 0, 11, 1]]
psd = [[-4, 0, -3, 1], [10, 0, 11, 1]]
pwell_block = [[-5, -1, -2, 2]]
largest_um = 10.0

# The Activ under a gate stays N+
[[case]]
name = "activ_under_gate_is_nplus"
activ = [[0, 0, 1, 1], [2, 0, 6, 1]]
psd = [[0, 0, 1, 1]]
gatpoly = [[3, -0.5, 6, 1.5]]
largest_um = 5.0

# SHAPES AND HIERARCHY

# A closed tie ring around N+, with a 60 x 20 um hole. The N+ midline is 10 um
# from the long sides and at least 10 um from the short ones.
[[case]]
name = "ring_around_nplus"
activ = [[-32, -12, 32, -10], [-32, 10, 32, 12], [-32, -10, -30, 10], [30, -10, 32, 10],
         [-25, -5, 25, 5]]
psd = [[-32, -12, 32, -10], [-32, 10, 32, 12], [-32, -10, -30, 10], [30, -10, 32, 10]]
largest_um = 10.0

[[case]]
name = "nplus_in_child_cell"
activ = [[0, 0, 1, 1]]
psd = [[0, 0, 1, 1]]
child = {at = [40, 0], activ = [[0, 0, 2, 1]]}
largest_um = 41.0
fails = "N+ at (42.000, "

# A 102 x 102 um N+ plate with a 21 x 21 grid of 0.5 um ties on a 5 um pitch.
# Each gap centre is 2.25 um from four tie corners in x and in y, so
# 2.25 * sqrt(2) um away.
[[case]]
name = "plate_with_441_ties"
activ = [[-1, -1, 101, 101]]
grid = {box = [-0.25, -0.25, 0.25, 0.25], layers = ["psd"], pitch = 5, count = 21}
largest_um = 3.1819805

# EMPTY AND UNTIED

[[case]]
name = "no_nplus"
activ = [[0, 0, 1, 1]]
psd = [[0, 0, 1, 1]]

[[case]]
name = "only_nplus_in_nwell"
activ = [[0, 0, 1, 1], [5, 0, 6, 1]]
psd = [[0, 0, 1, 1]]
nwell = [[4, -1, 7, 2]]

[[case]]
name = "no_tie"
activ = [[0, 0, 1, 1]]
largest_um = inf
fails = "no substrate tie in the p-well for the N+ area at (0.000, 0.000) um"

[[case]]
name = "only_tie_in_nwell"
activ = [[0, 0, 1, 1], [5, 0, 6, 1]]
psd = [[5, 0, 6, 1]]
nwell = [[4, -1, 7, 2]]
largest_um = inf
fails = "no substrate tie"
