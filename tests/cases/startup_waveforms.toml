# Written waveforms of stand-in miller_opamp instances for the startup
# bench, times in us, OUT in V, VBN in mV and the supply current in uA. The
# ramped and released cases follow `ramp` and `release` for OUT, and
# `ramp_vbn`, `ramp_idd`, `release_vbn` and `release_idd` where a case gives
# them. Otherwise VBN and the supply current stay at the live values, which
# are those of [live] unless the case gives its own. A waveform holds its
# last value to the end of the run at 14 us.
#
# The bench runs at tt, where vcm is 0.6 V, so the window is 0.59 to 0.61 V.
# With the live values below VBN must end within 280 to 320 mV and the
# supply current within 64 to 96 uA. The ramp ends at 1 us, the release is
# at 0 and OUT must stay inside the window from 12 us on. The released
# instance's OUT follows its waveform through 1 ohm, so that .ic holds it
# at 0 V until the release. Each figure beside a case is worked by hand
# from its points. absent lists the figures that the bench must not print,
# and says the line of the log that gives the reason.

[live]
vbn_mv = 300
idd_ua = 80

# Waveforms of the broken stand-ins where they give none of their own
[settled]
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6]]

[[case]]
name = "ramp_settles_before_the_ramp_ends"
# OUT of the ramp reaches 0.59 V at 0.8 * 0.59 / 0.6 = 0.786667 us, before
# the ramp ends, and that of the release at 0.5 * 0.59 / 0.6 = 0.491667 us
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 0.491667
settle_us = 0.491667

[[case]]
name = "ramp_settles_after_the_ramp"
# From 0.55 V at 1 us OUT climbs 12.5 mV/us and reaches 0.59 V at 4.2 us,
# 3.2 us after the ramp ends
ramp = [[0, 0], [1, 0.55], [5, 0.6]]
release = [[0, 0], [0.5, 0.6]]
[case.figures]
settle_ramp_us = 3.2
settle_release_us = 0.491667
settle_us = 3.2

[[case]]
name = "release_longer"
# 0.59 V at 1 + 2 * 0.04 / 0.05 = 2.6 us on the ramp and at
# 3 * 0.59 / 0.6 = 2.95 us after the release
ramp = [[0, 0], [1, 0.55], [3, 0.6]]
release = [[0, 0], [3, 0.6]]
[case.figures]
settle_ramp_us = 1.6
settle_release_us = 2.95
settle_us = 2.95

[[case]]
name = "ramp_longer"
# 0.59 V at 4.2 us on the ramp, 3.2 us after its end, and at 2.95 us after
# the release
ramp = [[0, 0], [1, 0.55], [5, 0.6]]
release = [[0, 0], [3, 0.6]]
[case.figures]
settle_ramp_us = 3.2
settle_release_us = 2.95
settle_us = 3.2

[[case]]
name = "release_from_above"
# OUT of the release overshoots to VDD and falls back through 0.61 V at
# 0.5 + 0.59 / 0.6 = 1.483333 us
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.02, 1.2], [0.5, 1.2], [1.5, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 1.483333
settle_us = 1.483333

[[case]]
name = "ramp_just_inside_10_us"
# 0.59 V at 10.95 us, 9.95 us after the ramp ends
ramp = [[0, 0], [1, 0.5], [10.9, 0.58], [11, 0.6]]
release = [[0, 0], [0.5, 0.6]]
[case.figures]
settle_ramp_us = 9.95
settle_release_us = 0.491667
settle_us = 9.95

[[case]]
name = "release_just_past_10_us"
# 0.59 V at 10.05 us after the release, which the row fails
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [10, 0.58], [10.1, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 10.05
settle_us = 10.05

[[case]]
name = "ramp_just_past_10_us"
# 0.59 V at 11.05 us, 10.05 us after the ramp ends
ramp = [[0, 0], [1, 0.5], [11, 0.58], [11.1, 0.6]]
release = [[0, 0], [0.5, 0.6]]
[case.figures]
settle_ramp_us = 10.05
settle_release_us = 0.491667
settle_us = 10.05

[[case]]
name = "release_just_inside_10_us"
# 0.59 V at 9.95 us after the release
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [9.9, 0.58], [10, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 9.95
settle_us = 9.95

[[case]]
name = "ramp_never_settles"
# OUT of the ramp creeps to 0.585 V and ends below the window
ramp = [[0, 0], [1, 0.5], [14, 0.585]]
release = [[0, 0], [0.5, 0.6]]
absent = ["settle_ramp_us", "settle_us"]
says = "OUT of the ramped case is outside the window within 2 us of the end"
[case.figures]
settle_release_us = 0.491667

[[case]]
name = "leaves_the_window_and_comes_back"
# The release enters at 0.491667 us, leaves above 0.61 V at
# 5 + 0.5 * 0.01 / 0.03 = 5.166667 us and comes back at
# 5.5 + 1 * 0.02 / 0.03 = 6.166667 us. The later entry counts.
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6], [5, 0.6], [5.5, 0.63], [6.5, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 6.166667
settle_us = 6.166667

[[case]]
name = "leaves_the_window_at_the_end"
# The release enters at 0.491667 us, leaves at 12.4 + 0.2 * 0.01 / 0.05 us
# and ends at 0.65 V
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6], [12.4, 0.6], [12.6, 0.65]]
absent = ["settle_release_us", "settle_us"]
says = "OUT of the released case is outside the window within 2 us of the end"
[case.figures]
settle_ramp_us = 0

[[case]]
name = "comes_back_just_before_the_hold"
# A bump to 0.62 V comes back at 11.93 + 0.1 * 0.01 / 0.02 = 11.98 us,
# before 12 us
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6], [11.88, 0.6], [11.93, 0.62], [12.03, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 11.98
settle_us = 11.98

[[case]]
name = "comes_back_just_after_the_hold"
# The same bump 0.04 us later comes back at 12.02 us and is at 0.614 V at
# 12 us
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6], [11.92, 0.6], [11.97, 0.62], [12.07, 0.6]]
absent = ["settle_release_us", "settle_us"]
says = "OUT of the released case is outside the window within 2 us of the end"
[case.figures]
settle_ramp_us = 0

[[case]]
name = "ramp_starts_inside_the_window"
# OUT of the ramp sits at vcm with the supply at 0 V, so no start is seen
ramp = [[0, 0.6]]
release = [[0, 0], [0.5, 0.6]]
absent = ["settle_ramp_us", "settle_us"]
says = "OUT of the ramped case starts inside the window"
[case.figures]
settle_release_us = 0.491667

[[case]]
name = "release_starts_inside_the_window"
# An ideal source holds OUT of the release at vcm against .ic, so no start
# is seen
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0.6]]
stiff = "release_case"
absent = ["settle_release_us", "settle_us"]
says = "OUT of the released case starts inside the window"
[case.figures]
settle_ramp_us = 0

[[case]]
name = "released_reference_stays_dead"
# OUT settles while VBN stays at 0 V and the block draws 2 nA (DR-9)
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6]]
release_vbn = [[0, 0]]
release_idd = [[0, 0.002]]
absent = ["settle_release_us", "settle_us"]
says = "the released case ends with VBN or the supply current away"
[case.figures]
settle_ramp_us = 0

[[case]]
name = "supply_far_from_live"
# OUT settles while the ramp's supply current ends at half its live value
ramp = [[0, 0], [0.8, 0.6]]
ramp_idd = [[0, 0], [0.8, 40]]
release = [[0, 0], [0.5, 0.6]]
absent = ["settle_ramp_us", "settle_us"]
says = "the ramped case ends with VBN or the supply current away"
[case.figures]
settle_release_us = 0.491667

[[case]]
name = "ramp_vbn_just_inside"
# 319.8 mV is 19.8 mV above live
ramp = [[0, 0], [0.8, 0.6]]
ramp_vbn = [[0, 0], [0.8, 319.8]]
release = [[0, 0], [0.5, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 0.491667
settle_us = 0.491667

[[case]]
name = "ramp_vbn_just_past"
# 320.2 mV is 20.2 mV above live
ramp = [[0, 0], [0.8, 0.6]]
ramp_vbn = [[0, 0], [0.8, 320.2]]
release = [[0, 0], [0.5, 0.6]]
absent = ["settle_ramp_us", "settle_us"]
says = "the ramped case ends with VBN or the supply current away"
[case.figures]
settle_release_us = 0.491667

[[case]]
name = "release_vbn_just_inside"
# 280.2 mV is 19.8 mV below live
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6]]
release_vbn = [[0, 0], [0.5, 280.2]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 0.491667
settle_us = 0.491667

[[case]]
name = "release_vbn_just_past"
# 279.8 mV is 20.2 mV below live
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6]]
release_vbn = [[0, 0], [0.5, 279.8]]
absent = ["settle_release_us", "settle_us"]
says = "the released case ends with VBN or the supply current away"
[case.figures]
settle_ramp_us = 0

[[case]]
name = "ramp_supply_just_inside"
# 95.9 uA is 19.875 % above live
ramp = [[0, 0], [0.8, 0.6]]
ramp_idd = [[0, 0], [0.8, 95.9]]
release = [[0, 0], [0.5, 0.6]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 0.491667
settle_us = 0.491667

[[case]]
name = "ramp_supply_just_past"
# 96.1 uA is 20.125 % above live
ramp = [[0, 0], [0.8, 0.6]]
ramp_idd = [[0, 0], [0.8, 96.1]]
release = [[0, 0], [0.5, 0.6]]
absent = ["settle_ramp_us", "settle_us"]
says = "the ramped case ends with VBN or the supply current away"
[case.figures]
settle_release_us = 0.491667

[[case]]
name = "release_supply_just_inside"
# 64.1 uA is 19.875 % below live
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6]]
release_idd = [[0, 0], [0.5, 64.1]]
[case.figures]
settle_ramp_us = 0
settle_release_us = 0.491667
settle_us = 0.491667

[[case]]
name = "release_supply_just_past"
# 63.9 uA is 20.125 % below live
ramp = [[0, 0], [0.8, 0.6]]
release = [[0, 0], [0.5, 0.6]]
release_idd = [[0, 0], [0.5, 63.9]]
absent = ["settle_release_us", "settle_us"]
says = "the released case ends with VBN or the supply current away"
[case.figures]
settle_ramp_us = 0

[[case]]
name = "live_state_dead"
# The live follower sits in the zero-current state. The ramp starts and
# ends away from it, which voids the longer start, while the release stays
# dead and ends at the dead live values.
live = {vbn_mv = 0, idd_ua = 0.002}
ramp = [[0, 0], [0.8, 0.6]]
ramp_vbn = [[0, 0], [0.8, 300]]
ramp_idd = [[0, 0], [0.8, 80]]
release = [[0, 0], [0.5, 0.6]]
absent = ["settle_ramp_us", "settle_us"]
says = "the ramped case ends with VBN or the supply current away"
[case.figures]
settle_release_us = 0.491667

# Stand-ins that must stop the run, with the runner's message and a line of
# ngspice's log. drop leaves a stand-in out, no_vbp leaves one stand-in
# without the reference's VBP node, ports gives one stand-in other ports,
# and a waveform may hold a garbled point.

[[broken]]
name = "release_stand_in_missing"
drop = "release_case"
message = "exit code 1"
log = "unknown subckt: xrelease"

[[broken]]
name = "garbled_ramp_output"
ramp = [[0, 0], [0.8, "six"]]
message = "exit code 1"
log = "unknown parameter \\(six\\)"

[[broken]]
name = "ramp_output_going_back_in_time"
ramp = [[0, 0], [0.8, 0.6], [0.5, 0.6]]
message = "ngspice reported"
log = "non-increasing PWL time points"

[[broken]]
name = "release_without_vbp"
no_vbp = "release_case"
message = "exit code 1"
log = "IC on non-existent node - xrelease.xref.vbp"

[[broken]]
name = "live_without_vbp"
no_vbp = "live_case"
message = "exit code 1"
log = "Nodeset on non-existent node - xlive.xref.vbp"

[[broken]]
name = "release_with_the_reference_ports"
ports = {release_case = "VDD VSS VBN VBC TAIL SINK"}
message = "exit code 1"
log = "parameters for subcircuit type \"release_case\""
