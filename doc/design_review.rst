Design review findings
======================

This is our table of the findings DR-1 to DR-20 of the design review. Each
row gives the failing case, its severity, the fix that the architecture now
carries, and the test or run that covers the fix. So far we have built the
MOS unit-array compiler (patterns, netlister, tiler and guard rings), the
diff_pair and current_mirror primitives on it, the cmim_array and rppd_array
primitives, the core's eight arrays among forty-two cells, our centroid
and guard-ring checks, our LU.b and wide-metal measurements, the kit's
antenna deck on every signed-off cell, the device tables, the sizing engine
and its comparison with ngspice on the cascoded core with an ideal bias,
the layout composer, the reference beta_ref laid out whole and judged after
extraction, and the op-amp miller_opamp with its loop, step, supply,
startup and operating-point benches, laid out whole with the reference as
one instance and judged after extraction. DR-1, DR-4, DR-6, DR-9 and DR-10
are covered on the block's schematic at every corner and over mismatch,
DR-2, DR-3, DR-8, DR-9 and DR-18 after extraction, DR-7, DR-12 and DR-16 in
the comparison, DR-5, DR-11 and DR-13 to DR-15 in the sizing model, its
comparison and the reference, and DR-19 and DR-20 for both blocks. DR-17 is
covered in the tiler, and its sizing with the extracted capacitances is the
next step, since both phase-margin rows miss after extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - DR-1
     - The compensation model leaves out the pole of the mirror's gate node.
       At tt, 27 C, in the follower with M3 and M4 at 10u/1u, it predicts 66
       to 72 degrees where ngspice gives 56.7 degrees, so the least Cc misses
       the 60 degree row.
     - Misses a row
     - The mirror doublet is part of the engine's loop gain. M3 and M4 stay
       at 0.5 um or less, which keeps the doublet at least five times above
       the crossover. The engine proposes Cc with at least 5 degrees of
       margin, simulation decides the unit count, and the block with one unit
       fewer must fail a row.
     - The engine's model carries the mirror node and holds the doublet
       gm3 / Cm at five times the crossover at every point as a hard
       constraint (6.3 at ff_bcs, -40 C at the design's 12 units of Cc in
       ``havic size``), and proposed 15 units with its 5 degree margin.
       ``make crosscheck`` compares the tagged mirror pole with ngspice at
       tt. Simulation of the block's schematic decided 12 units. The phase
       margin row holds at all 21 points (63.8 degrees at worst) and over
       the mismatch rows, and ``make least-cc`` shows the block with 11 units
       under 60 degrees at ff_bcs_lowvdd, -40 C in 27 of 100 mismatch
       samples and with 10 units at 9 of the 21 points (Miller op-amp note,
       Least Cc). The proof is repeated after extraction.
   * - DR-2
     - At ss, 1.08 V, -40 C, a reference without its start-up branch still
       starts on a 1 us power-up ramp, because VBP begins low. Released from
       the dead state it stays at 0.2 nA. The planned branch drove current
       into VBP, which holds the mirror off.
     - Weakens a check
     - The startup row reports the longer of the power-up ramp and a release
       from the dead state. The branch sinks current from VBP while VBN is
       low. The fault ``startup_removed`` must fail the startup row.
     - The reference's start-up branch sinks current from VBP through an
       NMOS whose gate a weak PMOS chain holds high until VBN rises. The row
       ``beta_ref_start`` runs the bias_start bench's ramp and release at
       every corner and temperature on the schematic (0.096 to 0.124 us, set
       by the release). Sign-off plants ``startup_removed``, which the row
       catches at every corner at -40 C and at tt, ss_wcs, sf and fs at
       27 C, where the release stays dead or starts by leakage after 3.3 us
       or more. The ramp alone starts the reference without its branch at
       every corner. The fault passes at ff_bcs, 27 C and at every corner at
       125 C, where leakage ends the zero-current state within 1.4 us (Bias
       reference note, Start). The op-amp's startup bench runs the same two
       starts on the block (DR-9). After extraction ``signoff run`` holds
       the row on the composed reference at 0.130 to 0.166 us, and
       ``startup_removed`` composes the reference again without its branch.
       The bench's no-start result catches it at every corner at -40 C and
       at tt, ss_wcs, sf and ss_bcs_lowvdd at 27 C, and a start past 2 us
       at ff_bcs, fs and ff_bcs_lowvdd at 27 C (Bias reference note, After
       extraction).
   * - DR-3
     - At tt, 27 C, the follower settles at about 0.85 us, before the 1 us
       ramp ends. A deck that subtracts the ramp prints -0.15 us, which
       sign-off fails. Clamping at zero would print zero for an output that
       never settles as well.
     - Misses a row
     - The deck prints zero only when the exit measure succeeded and the
       output is inside the window at the end of the run. Otherwise it voids
       the run. Three written waveforms test the deck, settling before the
       ramp ends, at 3 us, and never.
     - The reference's bias_start deck prints a case's time as zero only
       after its exit measure succeeded with the current inside the window
       for the last 2 us of the run. tests/test_bias_benches.py runs it on
       written waveforms that settle before the ramp ends (prints 0), 3 us
       after it (prints 3), never (voided), leave the window and come back
       (the later entry) or leave for good (voided), with unequal times in
       both orders, just inside and just past each tolerance, and with
       missing or garbled stand-ins, which stop the run. The op-amp's
       startup deck keeps the same rule, and tests/test_opamp_benches.py
       runs it on written waveforms that start before and after the ramp
       ends, never, or leave the window. The bias_start deck runs unchanged
       on the reference's extracted netlist in ``signoff run``.
   * - DR-4
     - At ff_bcs, -40 C, with a 10 uA tail, 40 uA in the output stage and Cc
       at 0.49 pF, M6 turns off on the falling 100 mV step. OUT can then fall
       only at I7 / (CL + Cc) while the switched pair drives node X at
       0.96 I_tail / Cc. The output stage needs 49 uA where it has 35 uA, and
       the falling overshoot reaches 15.9 %.
     - Misses a row
     - The engine holds ``I7 >= 1.2 I_tail (1 + CL / Cc)`` with Cc at cap
       bcs, and chooses Cc on phase margin and on both edges of the step. Its
       falling slew rate is compared with a 100 mV ngspice step. The step
       deck's pick of the larger edge is tested with unequal edges in both
       orders.
     - ``havic size`` starts M7 at the floor with Cc at cap bcs, taking at
       each of the 21 points that point's tail and sink currents, and
       tests/test_engine.py checks that the floor takes the point that needs
       most. ``make crosscheck`` compares the engine's rising and falling
       slew rates with a 250 mV step at half the design's Cc within 30 %
       each (DR-12). The step bench's larger-edge pick is tested on written
       waveforms with unequal edges in both orders in tests/test_benches.py.
       Sign-off holds the overshoot row on the block's schematic at every
       corner and temperature (7.77 % at worst, at ff_bcs_lowvdd, -40 C)
       and over the mismatch row's samples (8.04 %), and 100 samples at
       ff_bcs_lowvdd, -40 C stay under 10.1 % (Miller op-amp note). The
       fault ``cc_half`` must fail that row.
   * - DR-5
     - At ff with bcs resistors, 1.32 V and 125 C, weak-inversion references
       with 2 um units grow from 101 uA to 281 uA. Even the best case grows
       1.66 times, against 1.47 from the n UT ln(K) / Rs law, because DIBL
       raises the voltage across Rs and the diode leaves saturation while its
       copies do not. At ss_wcs, 1.08 V, -40 C, the unity-gain frequency
       falls to 0.70 to 0.76 of typical.
     - Misses a row
     - The reference and mirrors run in moderate inversion at long L, with
       VBN at or above 4 UT at every corner. The growth factor comes from a
       kit simulation at ff_bcs, 1.32 V, 125 C. The typical total stays at or
       below 85 uA and the typical unity-gain frequency at or above 29 MHz.
     - ``havic size`` takes the bias at each of the 21 points from
       havic/sizing/bias_scales.toml, holds the 20 MHz row with 10 % of
       margin at every point (22.1 MHz at worst, ss_wcs, 125 C) and the
       supply row with 3 sigma of the reference's spread (143.9 uA at worst,
       ff_bcs, 125 C). tests/test_engine.py checks the supply at two points
       and the bias read from the file by hand. The typical total is
       81.6 uA. The reference runs in moderate inversion with 4u / 2u and 2u / 3u NMOS
       units, and the row ``beta_ref_vbn`` holds VBN at 138 mV or more at
       every corner (265 mV least, at ff_bcs_lowvdd, 125 C). The rows
       ``beta_ref_current_cold``, ``_room`` and ``_hot`` hold the current in
       the window that ``havic window`` derives from the sized op-amp (Bias
       reference note). ``make scales`` writes the TAIL copy's and the
       cascoded copy's scales at every corner and temperature from the bias
       bench to havic/sizing/bias_scales.toml. At commit 1001f81 the TAIL
       copy grows 1.693 times at ff_bcs, 1.32 V, 125 C and falls to 0.620 at
       ss_wcs, 1.08 V, -40 C, and the cascoded copy grows 1.672 times at
       ff_bcs, 125 C. On the block's schematic the supply row holds at every
       point (137.1 uA at worst at ff_bcs, 125 C) and the ugf row too
       (25.3 MHz at worst at ss_wcs, -40 C).
   * - DR-6
     - With M1, M2 and M7 at 0.5 um, the kit gives 58.4 dB at tt and 57.0 dB
       at ff, 125 C, under the 60 dB row. The NMOS output conductance
       dominates both high-impedance nodes.
     - Misses a row
     - Long channels go on M1, M2, M5 and M7 (2 um gives about 65 dB at tt).
       The gain budget is written per stage from kit gm and gds values, and
       the pair's gate capacitance on INN counts in C2.
     - The engine takes gm and gds from the device tables at each device's
       estimated VDS, puts INN's gate capacitance on OUT, and holds the DC
       gain at 63 dB at every point as a target. ``make crosscheck``
       compares the DC gain with the loop bench within 3 dB at tt and at the
       model's worst points. On the block's schematic the dc_gain row holds
       at every point, 62.78 dB at worst at ff_bcs_lowvdd, 125 C, where the
       operating-point bench gives 24.19 dB for the first stage and
       38.59 dB for the second (Miller op-amp note, Gain budget).
   * - DR-7
     - Pole-zero analysis of the transistor-level core returns 52
       right-half-plane poles with the loop closed for DC, and stops at its
       iteration limit with an extra zero with the loop open. The
       time-constant formulas are up to 37 % off the exact roots when Rz C1
       comes near p2. A 4 point overshoot window also passes a halved
       overshoot, and a zero compared by magnitude alone cannot tell
       Rz = 2 / gm6 from Rz = 0.
     - Weakens a check
     - The engine's exact roots are compared with the simulated small-signal
       response, either an AC fit or pole-zero analysis of a linear netlist
       written at the operating point. A right-half-plane pole, an extra zero
       or an iteration-limit warning fails the comparison. The tolerances are
       35 % for p2, the signed zero and the mirror pole, 4 degrees of phase
       margin, 30 % of overshoot (0.5 points at least) at the design's Cc and
       at half of it, and 30 % of each slew rate at half Cc (DR-12).
     - ``make crosscheck`` in CI compares the engine's exact roots with
       ngspice's pole-zero analysis of a linear netlist written at the
       operating point, which must match the transistor-level AC response
       within 0.5 dB and 3 degrees to 300 MHz. A right-half-plane pole, more
       zeros than poles or an unknown message fails the run. The tolerances
       are the ones above at tt, 27 C, and the phase margin and a DC gain
       within 3 dB also hold at the model's worst points for gain and phase
       margin. tests/test_polezero.py checks the analysis on networks worked
       by hand. tests/test_crosscheck.py applies p2 doubled and the zero's
       sign flipped to a copy of the model, and each fails the comparison.
   * - DR-8
     - The kit's KLayout LVS deck, with its default simplification, merges
       the parallel units of ``diff_pair``. The A and B groups each become one
       device spanning the same columns before and after the swap, so the
       fault ``centroid_broken`` passes.
     - Weakens a check
     - Extraction runs with ``--no_simplify``, and the check fails unless
       each group's unit count equals the pattern's count.
     - ``make check-layout`` extracts with ``--no_simplify`` and compares
       each group's gate count, W and L with the pattern.
       ``test_merged_extraction_is_refused`` runs the kit's deck with its
       default simplification on a written common-centroid pair and
       requires the refusal. The cases ``group_a_short`` and
       ``group_b_short`` remove one unit of each device.
       The fault ``centroid_broken`` in signoff/opamp.toml swaps two units
       in the common-centroid generator, and ``signoff run`` requires
       ``make check-layout`` to fail on ``diff_pair_w1p6u_l2u``. On the
       composed beta_ref, ``make check-layout`` extracts a flattened copy
       with ``--no_simplify`` and holds the pair and both mirrors to their
       patterns inside their outlines, with the arrays' nets renamed to the
       block's, at 0.0 nm of spread each.
   * - DR-9
     - At ss, -40 C, a reference with a start-up branch too weak to start it
       is released from VBP at VDD and VBN at 0 V and stays near 0.2 nA. M5
       and M7 still carry leakage in their mirror ratio, so the follower's
       loop can hold OUT at 0.6 V. The initial conditions set only VBP and
       VBN, so OUT may already lie inside the 10 mV window, and a bench that
       watches only OUT prints 0 us. The supply row has only a maximum and
       passes too.
     - Weakens a check
     - The release case also starts OUT at 0 V. Both cases void the run
       unless VBN and the supply current end within a stated tolerance of
       their values at the live operating point. The fault
       ``startup_removed`` must fail the startup row at every corner where
       the dead state exists.
     - The reference's bias_start bench releases VBP from VDD and VBN and
       VBC from 0 V, and voids a case whose VBN ends more than 10 mV or
       whose supply current ends more than 5 % from the live operating
       point. The fault ``startup_removed`` is caught at every corner at
       -40 C and at ss_wcs and ss_bcs_lowvdd at 27 C (Bias reference note,
       Start). The op-amp's startup bench releases VBP, VBN, VBC and OUT
       from VDD, 0 V, 0 V and 0 V and voids a case whose VBN ends more than
       20 mV or whose supply current ends more than 20 % from a live
       follower, wider than the reference's because each of the bench's
       three followers draws its own mismatch. Written waveforms test each
       void in tests/test_opamp_benches.py, and the block without its
       start-up branch prints no start under 10 us at ss_wcs, -40 C there.
       Sign-off plants ``startup_removed`` twice, once on the reference's
       row and once, as ``startup_removed_opamp``, on the op-amp's startup
       row, which fails at every corner at -40 C. After extraction the
       reference's voids run on its composed layout, where VBP resolves by
       the label that the composer writes in the top cell, and every run
       that caught ``startup_removed`` printed the no-start result with no
       ngspice error.
   * - DR-10
     - No binding row was simulated with mismatch. At ff_bcs, 1.32 V, 125 C,
       the plan leaves 85 uA x 1.66 = 141 uA. Rs drops only about 100 mV
       there, so each 1 mV of threshold mismatch between the unit and K
       devices moves every branch by 1 % or more, and a sample with 7 % more
       current draws 151 uA. At the other end, a 29 MHz typical gives
       20.3 MHz at ss_wcs, so a 2 % loss of gm1 fails the 20 MHz row.
     - Misses a row
     - The specification holds each simulated binding row a second time over
       10 fixed-seed mismatch samples at ss_wcs and ff_bcs, -40 and 125 C.
       Before layout the supply, loop, step and startup benches run with more
       samples at each row's worst corner, the current and bandwidth margins
       are sized from that spread, and the run is repeated after extraction.
     - Every mismatch row holds on the block's schematic with its 10
       fixed-seed samples at ss_wcs and ff_bcs, -40 and 125 C. 100 samples
       at each row's worst point ran for the supply, loop, step and startup
       benches. The supply reaches 140.9 uA at ff_bcs, 125 C (sigma
       2.25 uA), the unity-gain frequency falls to 22.7 MHz at ss_wcs,
       -40 C (sigma 0.94 MHz), the phase margin to 62.2 degrees at
       ff_bcs_lowvdd, -40 C (sigma 0.60 degrees), which set Cc at 12 units
       (Miller op-amp note, Margins), and the start takes at most 0.092 us
       at ss_bcs_lowvdd, 125 C. The reference's rows hold 30
       samples each, and 300 gave a sigma of 3.9 % and 1.8 % (Bias
       reference note, Mismatch). After extraction the reference's two
       mismatch rows hold their 30 samples (2.761 uA at least and 8.600 uA
       at most), while on the schematic one cold sample falls to 2.727 uA
       under the 2.74 uA bound, listed as
       ``havic:block:beta_ref:cold_window_margin``. No sample of the op-amp
       has run after extraction.
   * - DR-11
     - The kit's lv NMOS reaches a gm/gds of only about 35 at 4 um (ss,
       125 C, VDS 0.4 V). The sized core of commit 4b27020 in the loop bench,
       bias scaled as the reference's growth, gives 54.0 dB at ss_wcs,
       1.08 V, 125 C, so no length of M7 meets the 60 dB row.
     - Misses a row
     - M7C cascodes the output-stage sink with its gate on VBC from the
       reference, M7C enters the sizing model, and the core is sized again
       with the bias scale of every corner from the reference's simulation.
     - The reference gives VBC (DR-13) and the bias bench's cascoded copy,
       four 2u / 3u units each under one 2u / 0.75u M7C unit, changes by
       0.61 to 0.90 % between its drain at 0.5 V and at VDD - 0.2 V over the
       seven corners and three temperatures (Bias reference note, Operating
       point). The sizing model carries M7C and node OC, and ``havic size``
       sized the core again at all 21 points (Sizing of the Miller op-amp).
       The model's gain at ss_wcs, 125 C is 64.5 dB, against 54.0 dB in the
       loop bench on the earlier core without M7C.
   * - DR-12
     - The comparison's planted swap of the rising and falling slew rates
       passes, because the 100 mV step stays under both slew rates at the
       design's Cc and at half of it.
     - Weakens a check
     - The slew rates are compared on a step large enough that both edges
       slew, at half the design's Cc, and the planted swap must fail.
     - ``make crosscheck`` compares the rising and falling slew rates of a
       250 mV step at half Cc, 6 units, 32.2 and 21.4 V/us in the engine
       against 29.9 and 20.8 V/us simulated on the committed design.
       tests/test_crosscheck.py applies the swap to a copy of the model, and
       the comparison fails on the falling row by 54.7 %. The rising row
       moves by only 28.4 %, inside its 30 %, because the two rates lie 1.50
       times apart, which ``havic:miss:swap_rising_edge`` lists.
   * - DR-13
     - A 0.3u / 3u diode fed 2.49 uA gives a VBC that rises to 0.73 to
       0.77 V at 125 C while VBN falls, which leaves M7C 21 to 72 mV under
       its saturation voltage with OUT at 0.55 V at every hot corner.
     - Weakens a check
     - VBC from a replica, a device at M7C's density and length stacked on
       a replica of M7 with its gate on VBN, so that node OC follows VBN. The
       reference's own rows hold a cascoded copy of MB within 1 % between
       its drain at 0.5 V and VDD - 0.2 V and within 3 % of the TAIL copy.
     - XCASCODE, three 2u / 0.75u units as a diode from VBC to VBN, sits on
       MB, which has two more units for it, and takes the core's current from
       the PMOS mirror. It runs at two thirds of M7C's density, because at M7C's own
       density the copy carried 3.16 to 3.25 % more than the TAIL copy at
       ss_bcs_lowvdd, -40 C. The rows ``beta_ref_cascode_change`` and
       ``beta_ref_cascode_match`` pass on the schematic at every corner and
       temperature (0.90 % and -1.78 to +2.64 % at worst). Node OC keeps M7
       37 mV above its saturation voltage at ff_bcs_lowvdd, 125 C, short of
       the architecture's 50 mV, and M7C 27 mV at ss_bcs_lowvdd, 125 C (Bias
       reference note, Cascode bias). Over 300 mismatch samples the match
       row fails in 25 at ff_bcs, 125 C and 116 at ss_wcs, -40 C, from the
       bench's two 4-unit copies (Bias reference note, Mismatch).
   * - DR-14
     - At ff_bcs, 1.32 V, 125 C the cascoded core with a VBC branch draws
       147.1 to 150.6 uA before mismatch and 155 to 159 uA with 5.4 % for
       it, because M7 grows 1.74 to 1.79 times where the TAIL copy grows
       1.690, and the hot window row was set at 16.85 uA of block current
       for each microamp of the reference.
     - Misses a row
     - The engine takes M7's scale from the cascoded copy on the real VBC,
       counts the VBC branch, and holds the supply row at every corner with
       3 sigma of the reference's mismatch. The window rows are derived
       again from the re-sized core.
     - The VBC branch draws 2.5 uA at tt, 27 C and the reference 20.8 uA in
       all at ff_bcs, 125 C. With the replica's VBC the cascoded copy grows
       1.672 times there, against 1.693 for the TAIL copy. ``make scales``
       writes both scales, VBC and the reference's own current at every
       corner and temperature to havic/sizing/bias_scales.toml, and
       ``havic size`` holds the supply row from them with 3 sigma of the
       reference's spread, 143.9 uA at worst (136.6 uA nominal) at ff_bcs,
       125 C. ``make window`` derived the window rows again at 16.61 uA of
       block current for each microamp of the TAIL copy at 125 C, and the
       hot row's most moves from 8.90 to 9.03 uA.
   * - DR-15
     - With bcs passives at 1.08 V and 125 C, the cascoded core gives
       59.9 dB and 54.7 degrees with ff devices and 59.9 dB and 55.0 degrees
       with ss devices. The engine sized on five corners and could not see
       these crossings.
     - Misses a row
     - ff_bcs_lowvdd and ss_bcs_lowvdd are corners of the specification at
       -40, 27 and 125 C, and the engine sizes at all seven.
     - Our copy of the specification holds both corners. Every beta_ref row
       runs at all seven corners and passes on the schematic, and the
       scale file covers them. ``havic size`` runs its model at all seven,
       and the core's worst phase margin and gain fall at the crossings
       (62.6 degrees at ff_bcs_lowvdd, -40 C and 63.6 dB at ff_bcs_lowvdd,
       125 C in the model at 12 units of Cc). On the block's schematic the
       phase_margin and dc_gain rows are least there too, 63.8 degrees and
       62.8 dB. The remaining crossings, slow devices at 1.32 V, sf and fs
       at either supply and fast devices with wcs passives, ran once on the
       block's schematic and met every binding row, none worse than the
       seven corners (Miller op-amp note, Crossings). They have not run
       after extraction.
   * - DR-16
     - At 7 Cc units and tt, 27 C, the falling edge slews at 21.1 V/us on a
       0.2 V step against 27.7 V/us from I7 / (CL + Cc), and a 0.4 V step
       takes M5 and M7C out of saturation at the hot corners.
     - Minor
     - The comparison states its step size, runs where both edges slew, and
       fails when M5, M7 or M7C leaves saturation at either level.
     - ``make crosscheck`` prints its 250 mV step and reads vds and vdss of
       every unit of M5, M7 and M7C at both levels at each of its points.
       On the committed design the least margin is M7's 34.8 mV at
       ff_bcs_lowvdd, 125 C. On the first cascoded design a 300 mV step left
       M7C 21.1 mV out at ss_bcs_lowvdd, 125 C, which set the step at
       250 mV. tests/test_crosscheck.py
       checks the pick of the worst unit and level with units just over and
       under vdss in both orders, and a missing unit.
   * - DR-17
     - The core's arrays at the block's sizes, each extracted alone, give
       node X 58.6 fF to VDD and 11.2 fF to OUT in the drive array, and with
       the pair and the load X gains about 110 fF, the mirror node 35 fF, OC
       154 fF and OUT about 90 fF. With these added to the schematic the
       phase margin at ff_bcs_lowvdd, -40 C falls from 63.78 to 58.08
       degrees, and 14 units of Cc restore it only by taking the unity-gain
       frequency at ss_wcs, -40 C to 21.6 MHz.
     - Misses a row
     - The sizing model takes the capacitances of X, the mirror node, OC,
       OUT and TAIL from extraction, and Cc is decided together with the
       tail current. The tiler keeps X and OUT, and OC and OUT, off
       neighbouring tracks and trunks, and flips alternate rows of the drive
       array.
     - Covered in the tiler, not yet in the sizing. The core's arrays
       carry ``keep_apart`` for X and OUT and for OC and OUT, and the drive
       array ``flip_rows``, which ``havic core-arrays`` writes.
       tests/test_plan.py holds that no kept pair runs one pitch apart on
       Metal2 or Metal3, that X and OC do run beside OUT with the rule
       removed, and that the drive's facing rows share one X track. Extracted alone, the drive
       array's X to OUT coupling fell from 10.04 to 4.21 fF and the cascode
       array's OC to OUT from 33.36 to 12.50 fF (Miller op-amp note, Wiring
       inside the arrays). After extraction of the whole block in
       ``signoff run`` the phase margin is 59.18 deg at ff_bcs_lowvdd,
       -40 C and 57.80 deg at worst over mismatch, both in signoff/pending,
       and the sizing model does not take the extracted capacitances yet.
   * - DR-18
     - Sign-off resolves, under a layout fault, only the nets that the top
       cell labels. The start benches set .nodeset and .ic on VBP inside the
       reference, and the bias bench's icore_ua read a device by name, so a
       void run would count as a caught fault, and one renumbered device
       voids all of the reference's rows after extraction.
     - Weakens a check
     - Every inner net that a bench sets or probes is labelled in the top
       cell as a net, without becoming a port. No bench reads a device by
       name. A fault counts as caught only where its item shows the row's
       own figure or the bench's no-start result.
     - The composer labels every net that it joins in the top cell of the
       block, VBP, VBN and VBC among them, and sign-off's LVS of beta_ref
       passes with its seven ports only. The bias bench reads the start-up
       branch's current at its own ground pin VSS_START, and icore_ua is
       gone, so no bench of the reference reads a device.
       ``signoff run`` judges every row of the reference on its extracted
       netlist, and the fault ``startup_removed``, which composes the
       reference's layout again without its start-up branch, is caught by
       the bias_start bench's no-start result (Bias reference note, After
       extraction). The op-amp's startup bench sets VBP as xlive.xref.vbp,
       which sign-off resolves to the net xref_vbp of the extracted op-amp,
       and the startup row and its mismatch row pass after extraction in
       ``signoff run`` (Miller op-amp note, After extraction).
   * - DR-19
     - The arrays with the planned dummies take 10,218 um2, and supply
       straps only on the top and bottom edges force every ptap-ringed
       array onto one edge and every n-well array onto the other, a
       two-row plan of 11,800 um2 before any strap or join.
     - Breaks the budget
     - The single-row matched arrays and the arrays with no matching role
       take one dummy at each end of every row and no dummy rows, which
       brings the arrays to 8,781 um2. Supply straps run in every channel
       between rows of arrays and count in the outline.
     - The pattern option ``dummy_ends`` gives the reference's start-up,
       pull-up chain, cascode replica and both single-row mirrors one dummy
       at each end, and the reference's arrays take 3,274.5 um2 against
       5,307 um2 with rings. The composer draws a VSS and a VDD strap in
       every channel between the rows and along the outline, so an array of
       either polarity may sit in any row. beta_ref's outline is 5,918 um2
       (Bias reference note, Layout), and sign-off's beta_ref.area_um2
       gives 5,918.1 um2 in ``signoff run``. tests/test_pattern.py and
       tests/test_design.py cover the option, and tests/test_composer.py
       the straps and tabs on written arrays. The core's arrays take one
       dummy at each end of every row, the load with a centre dummy as
       well, and take 5,415 um2. The op-amp's outline is 87.94 x 168.58 um,
       14,824 um2 in ``signoff run``, inside the 15,000 um2 row and over the
       plan's 12,000 um2, which stays in signoff/pending (Miller op-amp
       note, Area).
   * - DR-20
     - startup_removed patches the reference's block file, and
       startup_removed_opamp judges the op-amp, which places the
       reference. A fault build that rebuilds only the patched block leaves
       the op-amp's layout with the start-up branch in it.
     - Weakens a check
     - A fault's build rebuilds every block that places the patched one,
       and the op-amp's extracted netlist under the fault is shown to lack
       the start-up devices.
     - Both faults build with ``make block-layouts block-netlists``, which
       composes the patched reference's layout, then the op-amp's, which
       places it, and writes the netlists of both. In ``signoff run`` the
       reference's extracted netlist under the fault held none of the six
       pull-chain devices (Bias reference note, Start-up removed). In the
       CI runs of commit 80282c3 startup_removed_opamp was caught on the
       op-amp's extracted layout by the startup bench's no-start result in
       10 of 21 runs, and in ``signoff run --only faults`` on commit 507ebcb
       the op-amp's extracted netlist under it held 376 MOS devices against
       386, without the four of XSTART and the six of the pull-up chain
       (Miller op-amp note, Faults).
