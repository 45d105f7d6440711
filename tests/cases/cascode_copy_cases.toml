# Stand-ins for the cascoded copy of the bias bench, on the known-currents
# stand-in of the reference, whose TAIL current is 4 uA. Each copy draws
# icopy_ua plus its drain voltage over rcopy_mohm, so that its current at
# 0.5 V, vcm and VDD - 0.2 V follows from Ohm's law. The figures in the
# comments are those at tt, where vcm is 0.6 V and VDD - 0.2 V is 1.0 V.
# sides says where each figure lies against its row's min and max.

[[case]]
name = "rising"
# 4.05, 4.06 and 4.10 uA, a change of 0.05 / 4.05 = 1.2346 % and a match
# of 1.5 %
icopy_ua = 4
rcopy_mohm = 10
sides = {cascode_change_pct = "above", cascode_match_pct = "inside"}

[[case]]
name = "change_just_over_the_upper_limit"
# 3.92, 3.928 and 3.96 uA, a change of 0.04 / 3.92 = 1.0204 % and a match
# of -1.8 %
icopy_ua = 3.88
rcopy_mohm = 12.5
sides = {cascode_change_pct = "above", cascode_match_pct = "inside"}

[[case]]
name = "change_just_inside_the_upper_limit"
# 4.08, 4.088 and 4.12 uA, a change of 0.04 / 4.08 = 0.9804 % and a match
# of 2.2 %
icopy_ua = 4.04
rcopy_mohm = 12.5
sides = {cascode_change_pct = "inside", cascode_match_pct = "inside"}

[[case]]
name = "change_just_under_the_lower_limit"
# A negative resistance makes the current fall: 3.92, 3.912 and 3.88 uA, a
# change of -0.04 / 3.92 = -1.0204 % and a match of -2.2 %
icopy_ua = 3.96
rcopy_mohm = -12.5
sides = {cascode_change_pct = "below", cascode_match_pct = "inside"}

[[case]]
name = "change_just_inside_the_lower_limit"
# 4.08, 4.072 and 4.04 uA, a change of -0.04 / 4.08 = -0.9804 % and a
# match of 1.8 %
icopy_ua = 4.12
rcopy_mohm = -12.5
sides = {cascode_change_pct = "inside", cascode_match_pct = "inside"}

[[case]]
name = "match_just_over_the_upper_limit"
# 4.122 uA at vcm is 3.05 % above 4 uA, and the change is
# 0.005 / 4.121 = 0.1213 %
icopy_ua = 4.116
rcopy_mohm = 100
sides = {cascode_change_pct = "inside", cascode_match_pct = "above"}

[[case]]
name = "match_just_inside_the_upper_limit"
# 4.118 uA at vcm, 2.95 %
icopy_ua = 4.112
rcopy_mohm = 100
sides = {cascode_change_pct = "inside", cascode_match_pct = "inside"}

[[case]]
name = "match_just_under_the_lower_limit"
# 3.878 uA at vcm, -3.05 %
icopy_ua = 3.872
rcopy_mohm = 100
sides = {cascode_change_pct = "inside", cascode_match_pct = "below"}

[[case]]
name = "match_just_inside_the_lower_limit"
# 3.882 uA at vcm, -2.95 %
icopy_ua = 3.876
rcopy_mohm = 100
sides = {cascode_change_pct = "inside", cascode_match_pct = "inside"}

# Copies that must stop the run, with the runner's message. copy names a
# stand-in of tests/cases/cascode_copy_known.spice in place of icopy_ua and
# rcopy_mohm.

[[broken]]
name = "without_node_oc"
copy = "cascode_copy_without_oc"
message = "vector xcopy.oc is not available or has zero length"

[[broken]]
name = "without_m7"
copy = "cascode_copy_without_m7"
message = "no such device or model name n.xcopy.xm7_1.nsg13_lv_nmos"

[[broken]]
name = "without_m7c"
copy = "cascode_copy_without_m7c"
message = "no such device or model name n.xcopy.xm7c_1.nsg13_lv_nmos"

[[broken]]
name = "no_current_at_the_low_level"
# -1 uA plus 0.5 V over 0.5 Mohm is 0 at 0.5 V, so that the change divides
# by zero
icopy_ua = -1
rcopy_mohm = 0.5
message = "argument out of range for divide"
