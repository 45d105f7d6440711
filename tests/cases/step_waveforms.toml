# OUT of a stand-in miller_opamp as a piecewise-linear waveform, points in
# ns and V, for the step bench at vcm = 0.6 V and vstep = 0.1 V. The input's
# rising edge starts at 50 ns and its falling edge at 550 ns. The settling
# band is 1 mV either side of the final value, which is OUT at 550 ns for
# the rising edge and at 1050 ns for the falling edge. An edge must settle
# before 350 ns, or 850 ns, to count.
#
# Each figure beside a case is worked by hand from its points. absent lists
# the figures that the bench must not print.

[[case]]
name = "rising_overshoot_larger"
# 0.66 V is 10 % past 0.65 V, 0.546 V is 4 % past 0.55 V. The rising edge
# comes back into the band at 0.651 V, at 60 + 20 * 0.9 = 78 ns, and the
# falling edge at 0.549 V, at 560 + 20 * 0.75 = 575 ns
points = [[0, 0.55], [50, 0.55], [60, 0.66], [80, 0.65], [550, 0.65],
          [560, 0.546], [580, 0.55], [1050, 0.55]]
[case.figures]
overshoot_pct = 10
overshoot_rise_pct = 10
overshoot_fall_pct = 4
settle_ns = 28
settle_rise_ns = 28
settle_fall_ns = 25
slew_rise_vus = 11
slew_fall_vus = 10.4

[[case]]
name = "falling_overshoot_larger"
# 3 % and 12 %, back in the band at 60 + 20 * 2/3 ns and 560 + 20 * 11/12 ns
points = [[0, 0.55], [50, 0.55], [60, 0.653], [80, 0.65], [550, 0.65],
          [560, 0.538], [580, 0.55], [1050, 0.55]]
[case.figures]
overshoot_pct = 12
overshoot_rise_pct = 3
overshoot_fall_pct = 12
settle_ns = 28.3333
settle_rise_ns = 23.3333
settle_fall_ns = 28.3333
slew_rise_vus = 10.3
slew_fall_vus = 11.2

[[case]]
name = "rising_settles_later"
# The rising edge creeps from 0.647 V at 60 ns to 0.65 V at 400 ns and
# enters the band at 60 + 340 * 2/3 ns. The falling edge reaches 0.551 V at
# 559.9 ns. Neither edge overshoots.
points = [[0, 0.55], [50, 0.55], [60, 0.647], [400, 0.65], [550, 0.65],
          [560, 0.55], [1050, 0.55]]
[case.figures]
overshoot_pct = 0
overshoot_rise_pct = 0
overshoot_fall_pct = 0
settle_ns = 236.6667
settle_rise_ns = 236.6667
settle_fall_ns = 9.9
slew_rise_vus = 9.7
slew_fall_vus = 10

[[case]]
name = "falling_settles_later"
points = [[0, 0.55], [50, 0.55], [60, 0.65], [550, 0.65], [560, 0.553],
          [900, 0.55], [1050, 0.55]]
[case.figures]
overshoot_pct = 0
overshoot_rise_pct = 0
overshoot_fall_pct = 0
settle_ns = 236.6667
settle_rise_ns = 9.9
settle_fall_ns = 236.6667
slew_rise_vus = 10
slew_fall_vus = 9.7

[[case]]
name = "ramps_of_unequal_slope"
# 0.1 V in 20 ns is 5 V/us, in 50 ns 2 V/us. The band is reached at
# 50 + 20 * 0.99 ns and 550 + 50 * 0.99 ns.
points = [[0, 0.55], [50, 0.55], [70, 0.65], [550, 0.65], [600, 0.55],
          [1050, 0.55]]
[case.figures]
overshoot_pct = 0
overshoot_rise_pct = 0
overshoot_fall_pct = 0
settle_ns = 49.5
settle_rise_ns = 19.8
settle_fall_ns = 49.5
slew_rise_vus = 5
slew_fall_vus = 2

[[case]]
name = "bump_just_past_the_band"
# A late bump to 1.01 mV above the final value leaves the band and comes
# back at 300 + 10 * 0.01/1.01 ns
points = [[0, 0.55], [50, 0.55], [60, 0.65], [290, 0.65], [300, 0.65101],
          [310, 0.65], [550, 0.65], [560, 0.55], [1050, 0.55]]
[case.figures]
overshoot_pct = 1.01
overshoot_rise_pct = 1.01
overshoot_fall_pct = 0
settle_ns = 250.0990
settle_rise_ns = 250.0990
settle_fall_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "bump_just_inside_the_band"
# The same bump at 0.99 mV stays inside, so the rising edge settles when
# it first reaches 0.649 V
points = [[0, 0.55], [50, 0.55], [60, 0.65], [290, 0.65], [300, 0.65099],
          [310, 0.65], [550, 0.65], [560, 0.55], [1050, 0.55]]
[case.figures]
overshoot_pct = 0.99
overshoot_rise_pct = 0.99
overshoot_fall_pct = 0
settle_ns = 9.9
settle_rise_ns = 9.9
settle_fall_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "settles_just_before_the_hold"
# A 2 mV bump comes back into the band at 341.25 ns, before 350 ns
points = [[0, 0.55], [50, 0.55], [60, 0.65], [330, 0.65], [337.5, 0.652],
          [345, 0.65], [550, 0.65], [560, 0.55], [1050, 0.55]]
[case.figures]
overshoot_pct = 2
overshoot_rise_pct = 2
overshoot_fall_pct = 0
settle_ns = 291.25
settle_rise_ns = 291.25
settle_fall_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "settles_just_inside_the_hold"
# The same bump 10 ns later comes back at 351.25 ns, inside the last
# 200 ns of the window, so the rising edge has not settled
points = [[0, 0.55], [50, 0.55], [60, 0.65], [340, 0.65], [347.5, 0.652],
          [355, 0.65], [550, 0.65], [560, 0.55], [1050, 0.55]]
absent = ["overshoot_pct", "overshoot_rise_pct", "settle_ns", "settle_rise_ns"]

[case.figures]
overshoot_fall_pct = 0
settle_fall_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "rising_ramp_never_settles"
# 0.1 V over the whole rising window reaches the band at 545 ns
points = [[0, 0.55], [50, 0.55], [550, 0.65], [560, 0.55], [1050, 0.55]]
absent = ["overshoot_pct", "overshoot_rise_pct", "settle_ns", "settle_rise_ns"]

[case.figures]
overshoot_fall_pct = 0
settle_fall_ns = 9.9
slew_rise_vus = 0.2
slew_fall_vus = 10

[[case]]
name = "falling_oscillation_never_settles"
# 5 mV either side of 0.55 V with a period of 100 ns to the end of the run
points = [[0, 0.55], [50, 0.55], [60, 0.65], [550, 0.65], [560, 0.55],
          [585, 0.545], [635, 0.555], [685, 0.545], [735, 0.555],
          [785, 0.545], [835, 0.555], [885, 0.545], [935, 0.555],
          [985, 0.545], [1035, 0.555], [1050, 0.552]]
absent = ["overshoot_pct", "overshoot_fall_pct", "settle_ns", "settle_fall_ns"]

[case.figures]
overshoot_rise_pct = 0
settle_rise_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "output_never_moves"
points = [[0, 0.55], [1050, 0.55]]
absent = ["overshoot_pct", "overshoot_rise_pct", "overshoot_fall_pct",
          "settle_ns", "settle_rise_ns", "settle_fall_ns"]

[case.figures]
slew_rise_vus = 0
slew_fall_vus = 0
