# OUT of a stand-in miller_opamp as a piecewise-linear waveform, points in
# ns and V, for the step bench at vcm = 0.6 V and vstep = 0.1 V. The input's
# rising edge starts at 50 ns and its falling edge at 1050 ns. The settling
# band is 1 mV either side of the final value, which is OUT at 1050 ns for
# the rising edge and at 2050 ns for the falling edge. An edge must settle
# before 850 ns, or 1850 ns, to count.
#
# Each figure beside a case is worked by hand from its points. absent lists
# the figures that the bench must not print.

[[case]]
name = "rising_overshoot_larger"
# 0.66 V is 10 % past 0.65 V, 0.546 V is 4 % past 0.55 V. The rising edge
# comes back into the band at 0.651 V, at 60 + 20 * 0.9 = 78 ns, and the
# falling edge at 0.549 V, at 1060 + 20 * 0.75 = 1075 ns
points = [[0, 0.55], [50, 0.55], [60, 0.66], [80, 0.65], [1050, 0.65],
          [1060, 0.546], [1080, 0.55], [2050, 0.55]]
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
# 3 % and 12 %, back in the band at 60 + 20 * 2/3 ns and 1060 + 20 * 11/12 ns
points = [[0, 0.55], [50, 0.55], [60, 0.653], [80, 0.65], [1050, 0.65],
          [1060, 0.538], [1080, 0.55], [2050, 0.55]]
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
# 1059.9 ns. Neither edge overshoots.
points = [[0, 0.55], [50, 0.55], [60, 0.647], [400, 0.65], [1050, 0.65],
          [1060, 0.55], [2050, 0.55]]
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
points = [[0, 0.55], [50, 0.55], [60, 0.65], [1050, 0.65], [1060, 0.553],
          [1400, 0.55], [2050, 0.55]]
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
# 50 + 20 * 0.99 ns and 1050 + 50 * 0.99 ns.
points = [[0, 0.55], [50, 0.55], [70, 0.65], [1050, 0.65], [1100, 0.55],
          [2050, 0.55]]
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
# back at 400 + 10 * 0.01/1.01 ns
points = [[0, 0.55], [50, 0.55], [60, 0.65], [390, 0.65], [400, 0.65101],
          [410, 0.65], [1050, 0.65], [1060, 0.55], [2050, 0.55]]
[case.figures]
overshoot_pct = 1.01
overshoot_rise_pct = 1.01
overshoot_fall_pct = 0
settle_ns = 350.0990
settle_rise_ns = 350.0990
settle_fall_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "bump_just_inside_the_band"
# The same bump at 0.99 mV stays inside, so the rising edge settles when
# it first reaches 0.649 V
points = [[0, 0.55], [50, 0.55], [60, 0.65], [390, 0.65], [400, 0.65099],
          [410, 0.65], [1050, 0.65], [1060, 0.55], [2050, 0.55]]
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
# A 2 mV bump comes back into the band at 841.25 ns, before 850 ns
points = [[0, 0.55], [50, 0.55], [60, 0.65], [830, 0.65], [837.5, 0.652],
          [845, 0.65], [1050, 0.65], [1060, 0.55], [2050, 0.55]]
[case.figures]
overshoot_pct = 2
overshoot_rise_pct = 2
overshoot_fall_pct = 0
settle_ns = 791.25
settle_rise_ns = 791.25
settle_fall_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "settles_just_inside_the_hold"
# The same bump 10 ns later comes back at 851.25 ns, inside the last
# 200 ns of the window, so the rising edge has not settled
points = [[0, 0.55], [50, 0.55], [60, 0.65], [840, 0.65], [847.5, 0.652],
          [855, 0.65], [1050, 0.65], [1060, 0.55], [2050, 0.55]]
absent = ["overshoot_pct", "overshoot_rise_pct", "settle_ns", "settle_rise_ns"]

[case.figures]
overshoot_fall_pct = 0
settle_fall_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "rising_ramp_never_settles"
# 0.1 V over the whole rising window reaches the band at 1040 ns
points = [[0, 0.55], [50, 0.55], [1050, 0.65], [1060, 0.55], [2050, 0.55]]
absent = ["overshoot_pct", "overshoot_rise_pct", "settle_ns", "settle_rise_ns"]

[case.figures]
overshoot_fall_pct = 0
settle_fall_ns = 9.9
slew_rise_vus = 0.1
slew_fall_vus = 10

[[case]]
name = "falling_oscillation_never_settles"
# 5 mV either side of 0.55 V with a period of 100 ns to the end of the run
points = [[0, 0.55], [50, 0.55], [60, 0.65], [1050, 0.65], [1060, 0.55],
          [1085, 0.545], [1135, 0.555], [1185, 0.545], [1235, 0.555],
          [1285, 0.545], [1335, 0.555], [1385, 0.545], [1435, 0.555],
          [1485, 0.545], [1535, 0.555], [1585, 0.545], [1635, 0.555],
          [1685, 0.545], [1735, 0.555], [1785, 0.545], [1835, 0.555],
          [1885, 0.545], [1935, 0.555], [1985, 0.545], [2035, 0.555],
          [2050, 0.552]]
absent = ["overshoot_pct", "overshoot_fall_pct", "settle_ns", "settle_fall_ns"]

[case.figures]
overshoot_rise_pct = 0
settle_rise_ns = 9.9
slew_rise_vus = 10
slew_fall_vus = 10

[[case]]
name = "output_never_moves"
points = [[0, 0.55], [2050, 0.55]]
absent = ["overshoot_pct", "overshoot_rise_pct", "overshoot_fall_pct",
          "settle_ns", "settle_rise_ns", "settle_fall_ns"]

[case.figures]
slew_rise_vus = 0
slew_fall_vus = 0
