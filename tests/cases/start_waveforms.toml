# Written waveforms of stand-in beta_ref instances for the start-up bench,
# times in us, TAIL and supply currents in uA and VBN in mV. The ramped and
# released cases follow `ramp` and `release` for the TAIL current, and
# `ramp_vbn`, `ramp_idd`, `release_vbn` and `release_idd` where a case gives
# them. Otherwise VBN and the supply current stay at the live values, which
# are those of [live] unless the case gives its own. A waveform holds its
# last value to the end of the run at 7 us.
#
# With the live values below the window is 4.9 to 5.1 uA, VBN must end
# within 290 to 310 mV and the supply current within 9.5 to 10.5 uA. The
# ramp ends at 1 us, the release is at 0 and a case must stay inside the
# window from 5 us on. Each figure beside a case is worked by hand from its
# points. absent lists the figures that the bench must not print.

[live]
iref_ua = 5
vbn_mv = 300
idd_ua = 10

# Waveforms of the broken stand-ins where they give none of their own
[settled]
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]

[[case]]
name = "ramp_settles_before_the_ramp_ends"
# The ramp's current reaches 4.9 uA at 0.8 * 4.9 / 5 = 0.784 us, before the
# ramp ends, and the release's at 0.5 * 4.9 / 5 = 0.49 us, the longer
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.49
start_us = 0.49

[[case]]
name = "ramp_settles_3_us_after_the_ramp"
# From 4.75 uA at 1 us the current climbs 0.05 uA/us and reaches 4.9 uA at
# 4 us, 3 us after the ramp ends
ramp = [[0, 0], [1, 4.75], [5, 4.95]]
release = [[0, 0], [0.5, 5]]
[case.figures]
start_ramp_us = 3
start_release_us = 0.49
start_us = 3

[[case]]
name = "release_longer"
# 4.9 uA at 1 + 2 * 0.4 / 0.5 = 2.6 us on the ramp and at 3 * 0.98 = 2.94 us
# after the release
ramp = [[0, 0], [1, 4.5], [3, 5]]
release = [[0, 0], [3, 5]]
[case.figures]
start_ramp_us = 1.6
start_release_us = 2.94
start_us = 2.94

[[case]]
name = "ramp_longer"
# 4.9 uA at 1 + 4 * 0.4 / 0.5 = 4.2 us on the ramp
ramp = [[0, 0], [1, 4.5], [5, 5]]
release = [[0, 0], [3, 5]]
[case.figures]
start_ramp_us = 3.2
start_release_us = 2.94
start_us = 3.2

[[case]]
name = "ramp_never_settles"
# The ramp's current creeps to 4.85 uA and ends below the window
ramp = [[0, 0], [1, 4.5], [7, 4.85]]
release = [[0, 0], [0.5, 5]]
absent = ["start_ramp_us", "start_us"]
[case.figures]
start_release_us = 0.49

[[case]]
name = "release_stays_dead"
# The released reference leaks 1 nA to the end with VBN at 0 V
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0.001]]
release_vbn = [[0, 0]]
release_idd = [[0, 0.002]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "leaves_the_window_and_comes_back"
# The release enters at 0.49 us, leaves above 5.1 uA at 2 + 0.5 / 3 us and
# comes back at 2.5 + 1 * 0.2 / 0.3 = 3.1667 us. The later entry counts,
# since the bias has not settled while the current can still leave.
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5], [2, 5], [2.5, 5.3], [3.5, 5]]
[case.figures]
start_ramp_us = 0
start_release_us = 3.1667
start_us = 3.1667

[[case]]
name = "leaves_the_window_for_good"
# The release enters at 0.49 us, leaves at 3 + 0.5 / 3 us and ends at 5.3 uA
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5], [3, 5], [3.5, 5.3]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "leaves_the_window_within_the_hold"
# The release is inside the window when the hold starts at 5 us, leaves at
# 6 + 0.5 / 3 us and ends at 5.3 uA
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5], [6, 5], [6.5, 5.3]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "comes_back_just_before_the_hold"
# A bump to 5.2 uA comes back at 4.97 + 0.05 / 2 = 4.995 us, before 5 us
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5], [4.92, 5], [4.97, 5.2], [5.02, 5]]
[case.figures]
start_ramp_us = 0
start_release_us = 4.995
start_us = 4.995

[[case]]
name = "comes_back_just_after_the_hold"
# The same bump 0.02 us later comes back at 5.015 us and is at 5.16 uA at
# 5 us
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5], [4.94, 5], [4.99, 5.2], [5.04, 5]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "release_enters_just_before_the_hold"
# From 4.88 uA at 4.98 us to 4.92 uA at 5 us the current reaches 4.9 uA at
# 4.99 us, the longer
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [4.98, 4.88], [5, 4.92], [5.5, 5]]
[case.figures]
start_ramp_us = 0
start_release_us = 4.99
start_us = 4.99

[[case]]
name = "release_enters_just_after_the_hold"
# The same rise 0.02 us later reaches 4.9 uA at 5.01 us and is at 4.88 uA
# at 5 us
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [5, 4.88], [5.02, 4.92], [5.5, 5]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "ramp_enters_just_before_the_hold"
# The ramp's current reaches 4.9 uA at 4.99 us, 3.99 us after the ramp
# ends, and the release's at 0.49 us
ramp = [[0, 0], [1, 4.5], [4.98, 4.88], [5, 4.92], [5.5, 5]]
release = [[0, 0], [0.5, 5]]
[case.figures]
start_ramp_us = 3.99
start_release_us = 0.49
start_us = 3.99

[[case]]
name = "ramp_enters_just_after_the_hold"
# The ramp's current reaches 4.9 uA at 5.01 us and is at 4.88 uA at 5 us
ramp = [[0, 0], [1, 4.5], [5, 4.88], [5.02, 4.92], [5.5, 5]]
release = [[0, 0], [0.5, 5]]
absent = ["start_ramp_us", "start_us"]
[case.figures]
start_release_us = 0.49

[[case]]
name = "ramp_enters_later_and_release_is_longer"
# The ramp's current enters at 4.99 us, 3.99 us after the ramp, and the
# release's earlier, at 4.49 + 0.02 * 0.02 / 0.04 = 4.5 us, which is the
# longer start
ramp = [[0, 0], [1, 4.5], [4.98, 4.88], [5, 4.92], [5.5, 5]]
release = [[0, 0], [4.49, 4.88], [4.51, 4.92], [5, 5]]
[case.figures]
start_ramp_us = 3.99
start_release_us = 4.5
start_us = 4.5

[[case]]
name = "ends_just_inside_the_window_above"
# 5.099 uA is 1.98 % above live. 4.9 uA at 0.5 * 4.9 / 5.099 = 0.480486 us
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5.099]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.480486
start_us = 0.480486

[[case]]
name = "ends_just_past_the_window_above"
# 5.101 uA is 2.02 % above live, and the current leaves at 0.4999 us
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5.101]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "ends_just_inside_the_window_below"
# 4.901 uA is 1.98 % below live, reached 4.9 uA at 0.5 * 4.9 / 4.901 us
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 4.901]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.499898
start_us = 0.499898

[[case]]
name = "ends_just_past_the_window_below"
# 4.899 uA is 2.02 % below live, so the current never enters
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 4.899]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "vbn_far_from_live"
# The current ends inside the window while VBN ends 150 mV below live
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]
release_vbn = [[0, 0], [0.5, 150]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "supply_far_from_live"
# The current ends inside the window while the ramp's supply current ends
# at half its live value
ramp = [[0, 0], [0.8, 5]]
ramp_idd = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]
absent = ["start_ramp_us", "start_us"]
[case.figures]
start_release_us = 0.49

[[case]]
name = "ramp_vbn_just_inside"
# 309.8 mV is 9.8 mV above live
ramp = [[0, 0], [0.8, 5]]
ramp_vbn = [[0, 0], [0.8, 309.8]]
release = [[0, 0], [0.5, 5]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.49
start_us = 0.49

[[case]]
name = "ramp_vbn_just_past"
# 310.2 mV is 10.2 mV above live
ramp = [[0, 0], [0.8, 5]]
ramp_vbn = [[0, 0], [0.8, 310.2]]
release = [[0, 0], [0.5, 5]]
absent = ["start_ramp_us", "start_us"]
[case.figures]
start_release_us = 0.49

[[case]]
name = "release_vbn_just_inside"
# 290.2 mV is 9.8 mV below live
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]
release_vbn = [[0, 0], [0.5, 290.2]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.49
start_us = 0.49

[[case]]
name = "release_vbn_just_past"
# 289.8 mV is 10.2 mV below live
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]
release_vbn = [[0, 0], [0.5, 289.8]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "ramp_supply_just_inside"
# 10.49 uA is 4.9 % above live
ramp = [[0, 0], [0.8, 5]]
ramp_idd = [[0, 0], [0.8, 10.49]]
release = [[0, 0], [0.5, 5]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.49
start_us = 0.49

[[case]]
name = "ramp_supply_just_past"
# 10.51 uA is 5.1 % above live
ramp = [[0, 0], [0.8, 5]]
ramp_idd = [[0, 0], [0.8, 10.51]]
release = [[0, 0], [0.5, 5]]
absent = ["start_ramp_us", "start_us"]
[case.figures]
start_release_us = 0.49

[[case]]
name = "release_supply_just_inside"
# 9.51 uA is 4.9 % below live
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]
release_idd = [[0, 0], [0.5, 9.51]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.49
start_us = 0.49

[[case]]
name = "release_supply_just_past"
# 9.49 uA is 5.1 % below live
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0], [0.5, 5]]
release_idd = [[0, 0], [0.5, 9.49]]
absent = ["start_release_us", "start_us"]
[case.figures]
start_ramp_us = 0

[[case]]
name = "ramp_starts_inside_the_window"
# A ramped case that carries the live current at 0 V supply has not started
# from zero
ramp = [[0, 5]]
release = [[0, 0], [0.5, 5]]
absent = ["start_ramp_us", "start_us"]
[case.figures]
start_release_us = 0.49

[[case]]
name = "live_state_dead"
# The live instance leaks 1 nA like the held state, and both cases end
# there, with VBN and the supply current at the live values. Without the
# check of the live state the ramped case would print 0 (DR-9).
live = {iref_ua = 0.001, vbn_mv = 0, idd_ua = 0.002}
ramp = [[0, 0], [0.8, 0.001]]
release = [[0, 0.001]]
absent = ["start_ramp_us", "start_release_us", "start_us"]
[case.figures]

[[case]]
name = "live_just_over_ten_times_the_held_state"
# 5 uA over 0.49 uA at the release is 10.2. 4.9 uA at
# 0.5 * (4.9 - 0.49) / (5 - 0.49) = 0.488914 us
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0.49], [0.5, 5]]
[case.figures]
start_ramp_us = 0
start_release_us = 0.488914
start_us = 0.488914

[[case]]
name = "live_just_under_ten_times_the_held_state"
# 5 uA over 0.51 uA is 9.8
ramp = [[0, 0], [0.8, 5]]
release = [[0, 0.51], [0.5, 5]]
absent = ["start_ramp_us", "start_release_us", "start_us"]
[case.figures]

# Stand-ins that must stop the run, with the runner's message and a line of
# ngspice's log. drop leaves a stand-in out, no_vbp leaves one stand-in
# without its VBP net, no_vbc and no_vss_start leave VBC or VSS_START out of
# one stand-in's ports, and a waveform may hold a garbled point.

[[broken]]
name = "release_stand_in_missing"
drop = "release_case"
message = "exit code 1"
log = "unknown subckt: xrelease"

[[broken]]
name = "garbled_ramp_current"
ramp = [[0, 0], [0.8, "five"]]
message = "exit code 1"
log = "unknown parameter \\(fiveu\\)"

[[broken]]
name = "ramp_current_going_back_in_time"
ramp = [[0, 0], [0.8, 5], [0.5, 5]]
message = "exit code 1"
log = "non-increasing PWL time points"

[[broken]]
name = "release_without_vbp"
no_vbp = "release_case"
message = "exit code 1"
log = "IC on non-existent node - xrelease.vbp"

[[broken]]
name = "live_without_vbp"
no_vbp = "live_case"
message = "exit code 1"
log = "Nodeset on non-existent node - xlive.vbp"

[[broken]]
name = "release_without_the_vbc_port"
no_vbc = "release_case"
message = "exit code 1"
log = "Too many parameters for subcircuit type \"release_case\""

[[broken]]
name = "live_without_the_start_up_ground"
no_vss_start = "live_case"
message = "exit code 1"
log = "Too many parameters for subcircuit type \"live_case\""
