# Boxes are x1, y1, x2, y2 in um. A case with "layers" draws its boxes on each
# of those layers in turn, one layout each, and its expected classes are on
# that layer. A case with "shapes" draws boxes per layer name in one layout.
# Every class a case does not expect must find nothing within its window.
#
# Space cases set a wide line beside a narrow one, so the narrow line alone
# could never bring the class in.

# METAL1, LINES WIDER THAN 0.3 UM

[[case]]
name = "m1_e_space_under"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [0.71, 0, 0.91, 5]]
expect = [{rule = "M1.e", smallest = 0.21, where = [0.605, 2.5], failures = 1}]
message = "M1.e: metal1 space 0.210 um at (0.605, 2.500) um beside a line wider than 0.3 um over a run above 1 um, under 0.22 um"

[[case]]
name = "m1_e_space_at_limit"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [0.72, 0, 0.92, 5]]
expect = [{rule = "M1.e", smallest = 0.22, failures = 0}]

[[case]]
name = "m1_e_space_over"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]
expect = [{rule = "M1.e", smallest = 0.23, failures = 0}]

[[case]]
name = "m1_e_run_under"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [0.71, 0, 0.91, 0.99]]
expect = []

[[case]]
name = "m1_e_run_at_threshold"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [0.71, 0, 0.91, 1]]
expect = []

[[case]]
name = "m1_e_run_over"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [0.71, 0, 0.91, 1.01]]
expect = [{rule = "M1.e", smallest = 0.21, where = [0.605, 0.505], failures = 1}]

[[case]]
name = "m1_e_width_under"
layers = ["metal1"]
boxes = [[0, 0, 0.29, 5], [0.5, 0, 0.7, 5]]
expect = []

[[case]]
name = "m1_e_width_at_threshold"
layers = ["metal1"]
boxes = [[0, 0, 0.3, 5], [0.51, 0, 0.71, 5]]
expect = []

[[case]]
name = "m1_e_width_over"
layers = ["metal1"]
boxes = [[0, 0, 0.31, 5], [0.52, 0, 0.72, 5]]
expect = [{rule = "M1.e", smallest = 0.21, failures = 1}]

# SEARCH WINDOW
# Ten times the limit, so 2.2 um for M1.e and 50 um for TM2.bR

[[case]]
name = "m1_e_inside_window"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [2.69, 0, 2.89, 5]]
expect = [{rule = "M1.e", smallest = 2.19, failures = 0}]

[[case]]
name = "m1_e_beyond_window"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [2.71, 0, 2.91, 5]]
expect = []

[[case]]
name = "tm2_br_inside_window"
layers = ["topmetal2"]
boxes = [[0, 0, 6, 60], [55.99, 0, 57.99, 60]]
expect = [{rule = "TM2.bR", smallest = 49.99, failures = 0}]

[[case]]
name = "tm2_br_beyond_window"
layers = ["topmetal2"]
boxes = [[0, 0, 6, 60], [56.01, 0, 58.01, 60]]
expect = []

# METAL1, LINES WIDER THAN 10 UM
# The same spaces count for M1.e, whose width and run they also pass

[[case]]
name = "m1_f_space_under"
layers = ["metal1"]
boxes = [[0, 0, 12, 20], [12.59, 0, 12.79, 20]]
expect = [
    {rule = "M1.f", smallest = 0.59, where = [12.295, 10], failures = 1},
    {rule = "M1.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "m1_f_space_over"
layers = ["metal1"]
boxes = [[0, 0, 12, 20], [12.61, 0, 12.81, 20]]
expect = [
    {rule = "M1.f", smallest = 0.61, failures = 0},
    {rule = "M1.e", smallest = 0.61, failures = 0},
]

[[case]]
name = "m1_f_run_under"
layers = ["metal1"]
boxes = [[0, 0, 12, 20], [12.59, 0, 12.79, 9.99]]
expect = [
    {rule = "M1.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "m1_f_run_over"
layers = ["metal1"]
boxes = [[0, 0, 12, 20], [12.59, 0, 12.79, 10.01]]
expect = [
    {rule = "M1.f", smallest = 0.59, failures = 1},
    {rule = "M1.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "m1_f_width_under"
layers = ["metal1"]
boxes = [[0, 0, 9.99, 20], [10.58, 0, 10.78, 20]]
expect = [
    {rule = "M1.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "m1_f_width_over"
layers = ["metal1"]
boxes = [[0, 0, 10.01, 20], [10.6, 0, 10.8, 20]]
expect = [
    {rule = "M1.f", smallest = 0.59, failures = 1},
    {rule = "M1.e", smallest = 0.59, failures = 0},
]

# METAL2 TO METAL5, LINES WIDER THAN 0.39 UM

[[case]]
name = "mn_e_space_under"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 5]]
expect = [{rule = "Mn.e", smallest = 0.23, where = [0.615, 2.5], failures = 1}]

[[case]]
name = "mn_e_space_at_limit"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 0.5, 5], [0.74, 0, 0.94, 5]]
expect = [{rule = "Mn.e", smallest = 0.24, failures = 0}]

[[case]]
name = "mn_e_space_over"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 0.5, 5], [0.75, 0, 0.95, 5]]
expect = [{rule = "Mn.e", smallest = 0.25, failures = 0}]

[[case]]
name = "mn_e_run_under"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 0.99]]
expect = []

[[case]]
name = "mn_e_run_over"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 0.5, 5], [0.73, 0, 0.93, 1.01]]
expect = [{rule = "Mn.e", smallest = 0.23, failures = 1}]

[[case]]
name = "mn_e_width_under"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 0.38, 5], [0.61, 0, 0.81, 5]]
expect = []

[[case]]
name = "mn_e_width_over"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 0.4, 5], [0.63, 0, 0.83, 5]]
expect = [{rule = "Mn.e", smallest = 0.23, failures = 1}]

# METAL2 TO METAL5, LINES WIDER THAN 10 UM
# The same spaces count for Mn.e, whose width and run they also pass

[[case]]
name = "mn_f_space_under"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 12, 20], [12.59, 0, 12.79, 20]]
expect = [
    {rule = "Mn.f", smallest = 0.59, where = [12.295, 10], failures = 1},
    {rule = "Mn.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "mn_f_space_over"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 12, 20], [12.61, 0, 12.81, 20]]
expect = [
    {rule = "Mn.f", smallest = 0.61, failures = 0},
    {rule = "Mn.e", smallest = 0.61, failures = 0},
]

[[case]]
name = "mn_f_run_under"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 12, 20], [12.59, 0, 12.79, 9.99]]
expect = [
    {rule = "Mn.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "mn_f_run_over"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 12, 20], [12.59, 0, 12.79, 10.01]]
expect = [
    {rule = "Mn.f", smallest = 0.59, failures = 1},
    {rule = "Mn.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "mn_f_width_under"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 9.99, 20], [10.58, 0, 10.78, 20]]
expect = [
    {rule = "Mn.e", smallest = 0.59, failures = 0},
]

[[case]]
name = "mn_f_width_over"
layers = ["metal2", "metal3", "metal4", "metal5"]
boxes = [[0, 0, 10.01, 20], [10.6, 0, 10.8, 20]]
expect = [
    {rule = "Mn.f", smallest = 0.59, failures = 1},
    {rule = "Mn.e", smallest = 0.59, failures = 0},
]

# TOPMETAL2, LINES WIDER THAN 5 UM

[[case]]
name = "tm2_b_space_under"
layers = ["topmetal2"]
boxes = [[0, 0, 6, 60], [10.99, 0, 12.99, 60]]
expect = [{rule = "TM2.bR", smallest = 4.99, where = [8.495, 30], failures = 1}]

[[case]]
name = "tm2_b_space_at_limit"
layers = ["topmetal2"]
boxes = [[0, 0, 6, 60], [11, 0, 13, 60]]
expect = [{rule = "TM2.bR", smallest = 5, failures = 0}]

[[case]]
name = "tm2_b_space_over"
layers = ["topmetal2"]
boxes = [[0, 0, 6, 60], [11.01, 0, 13.01, 60]]
expect = [{rule = "TM2.bR", smallest = 5.01, failures = 0}]

[[case]]
name = "tm2_b_run_under"
layers = ["topmetal2"]
boxes = [[0, 0, 6, 60], [10.99, 0, 12.99, 49.99]]
expect = []

[[case]]
name = "tm2_b_run_over"
layers = ["topmetal2"]
boxes = [[0, 0, 6, 60], [10.99, 0, 12.99, 50.01]]
expect = [{rule = "TM2.bR", smallest = 4.99, failures = 1}]

[[case]]
name = "tm2_b_width_under"
layers = ["topmetal2"]
boxes = [[0, 0, 4.99, 60], [9.98, 0, 11.98, 60]]
expect = []

[[case]]
name = "tm2_b_width_over"
layers = ["topmetal2"]
boxes = [[0, 0, 5.01, 60], [10, 0, 12, 60]]
expect = [{rule = "TM2.bR", smallest = 4.99, failures = 1}]

# UNEQUAL SPACES
# A wide line between two narrow ones, the same layout with the boxes listed
# in either order, then two spaces under the limit with the smaller one on
# the other side

[[case]]
name = "smaller_space_first"
layers = ["metal1"]
boxes = [[0.57, 0, 0.77, 5], [1, 0, 1.5, 5], [1.8, 0, 2, 5]]
expect = [{rule = "M1.e", smallest = 0.23, where = [0.885, 2.5], failures = 0}]

[[case]]
name = "smaller_space_last"
layers = ["metal1"]
boxes = [[1.8, 0, 2, 5], [1, 0, 1.5, 5], [0.57, 0, 0.77, 5]]
expect = [{rule = "M1.e", smallest = 0.23, where = [0.885, 2.5], failures = 0}]

[[case]]
name = "smaller_failure_first"
layers = ["metal1"]
boxes = [[1.71, 0, 1.91, 5], [1, 0, 1.5, 5], [0.585, 0, 0.785, 5]]
expect = [{rule = "M1.e", smallest = 0.21, where = [1.605, 2.5], failures = 2}]

[[case]]
name = "smaller_failure_last"
layers = ["metal1"]
boxes = [[0.585, 0, 0.785, 5], [1, 0, 1.5, 5], [1.71, 0, 1.91, 5]]
expect = [{rule = "M1.e", smallest = 0.21, where = [1.605, 2.5], failures = 2}]

# NOTCHES AND WIDE NEIGHBOURS
# A U of two 0.5 um arms on a bar merges into one polygon whose notch counts
# like the space between two lines

[[case]]
name = "notch_under"
layers = ["metal1"]
boxes = [[0, 0, 1.21, 0.5], [0, 0, 0.5, 5], [0.71, 0, 1.21, 5]]
expect = [{rule = "M1.e", smallest = 0.21, where = [0.605, 2.75], failures = 1}]

[[case]]
name = "notch_over"
layers = ["metal1"]
boxes = [[0, 0, 1.23, 0.5], [0, 0, 0.5, 5], [0.73, 0, 1.23, 5]]
expect = [{rule = "M1.e", smallest = 0.23, failures = 0}]

[[case]]
name = "narrow_notch"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 0.5], [0, 0, 0.2, 5], [0.3, 0, 0.5, 5]]
expect = []

[[case]]
name = "wide_beside_wide"
layers = ["metal1"]
boxes = [[0, 0, 0.5, 5], [0.71, 0, 1.21, 5]]
expect = [{rule = "M1.e", smallest = 0.21, where = [0.605, 2.5], failures = 1}]

# NO CLASS

[[case]]
name = "narrow_beside_narrow"
shapes = {metal1 = [[0, 0, 0.2, 5], [0.3, 0, 0.5, 5]], metal3 = [[0, 0, 0.35, 5], [0.45, 0, 0.8, 5]], topmetal2 = [[0, 0, 4, 60], [5, 0, 9, 60]]}
expect = []

[[case]]
name = "layers_on_their_own"
shapes = {metal2 = [[0, 0, 0.5, 5]], metal3 = [[0.6, 0, 0.8, 5]], topmetal1 = [[0.6, 0, 0.8, 5]]}
expect = []

# HAND FIGURE
# Wide line A from x 0 to 1 on Metal3, with D on its left, B and C on its right

[[case]]
name = "hand_figure"
shapes = {metal3 = [[0, 0, 1, 10], [1.2, 0, 1.4, 0.9], [1.35, 2, 1.55, 6], [-0.45, 0, -0.25, 10]]}
expect = [{rule = "Mn.e", layer = "metal3", smallest = 0.25, where = [-0.125, 5], failures = 0}]
