# Sizing of the Miller op-amp

## Design

`havic size` sizes the core of `miller_opamp` from the device tables, the
targets in havic/sizing/miller_targets.toml and the reference's bias in
havic/sizing/bias_scales.toml, and writes designs/miller_opamp.toml. The
figures below come from the run of `make size` that wrote the committed
design file, which took 182 s on one core. Every array is built from 2 um
single-finger units, which is what the tables describe.

| Device | Role | Unit | Units | Current at tt |
|---|---|---|---|---|
| MB | bias diode, fed the TAIL copy's current in the comparison bench | nmos 2u / 3u | 4 | 4.95 uA |
| M1, M2 | input pair | nmos 2u / 1.5u | 10 each | 4.95 uA each |
| M3, M4 | mirror load | pmos 2u / 0.3u | 7 each | 4.95 uA each |
| M5 | tail sink | nmos 2u / 3u | 8 | 9.89 uA |
| M6 | second stage | pmos 2u / 0.3u | 84 | 59.2 uA |
| M7 | second-stage sink | nmos 2u / 3u | 48 | 59.2 uA |
| M7C | cascode of M7, gate on VBC | nmos 2u / 0.75u | 48 | 59.2 uA |
| Cc | Miller capacitor | cap_cmim 5 x 5 um | 12 | 460 fF |
| Rz | nulling resistor | rppd 1 x 2 um, series | 10 | 5.84 kOhm |

M5 and M7 take the reference's 2u / 3u mirror unit, and M7C has one unit
over each unit of M7, the density at which the bias bench's cascoded copy
runs. The load runs near weak inversion at a gm/Id of 22, and M6 takes its
current density. The block draws 81.6 uA at tt, 27 C with the reference's
12.5 uA, and 143.9 uA at ff_bcs, 125 C with 3 sigma of the reference's
spread.

The search proposes 15 units of Cc, the least count at which every target
and rule of the model holds. Simulation of the block's schematic then
decided 12 units, the least count that keeps the phase-margin and overshoot
rows at all 21 points and over 100 mismatch samples at the worst point
(Miller op-amp note, Least Cc). The targets file
carries that count as `cc_units`. The engine sizes with its own proposal,
writes the decided count into the design file with the proposal beside it
as `proposed_units`, and judges the model again at the decided count. Every
other size is the proposal's.

## How the engine sizes

The small-signal model has six nodes, the tail, the mirror's gate node, X,
the node between Rz and Cc, OUT, and OC between M7 and M7C, with the loop
broken at INN and INN's gate capacitance on OUT. VBC and VBN sit at AC
ground. Each device enters with gm, gmb, gds and the drain, gate and source
rows of its capacitance matrix from the tables. The matrix is not symmetric,
and we keep it whole because a model with five lumped capacitors a device
missed a trial op-amp's loop gain by 12 degrees at 100 MHz. sympy expands the
two determinants of Cramer's rule once, and the engine takes exact roots, the
crossover and the phase margin from them. It reports the time-constant
estimates of the course notes (Miller Compensation) beside the exact roots.

The bias at each of the 21 points is the reference's as simulated. M5 takes
the TAIL copy's current for each unit and M7 the cascoded copy's, whose
drain sits at vcm on the real VBC. Node OC sits a VGS of M7C below the
point's simulated VBC, with the body effect added as gmb/gm times VSB. At
ff_bcs, 125 C with the drain at 0.5 V the model puts OC within 5 mV of the
bias bench's copy (tests/test_engine.py).

p2, the mirror pole and the nulling zero are each the root that moves most
when the load, the mirror node's capacitance or Rz grows by 10 %. A tag
stands only when its root moves at least twice as far as any other. A tag
that cannot follow a root, because the root count changes, nothing moves or
the mirror node has no capacitance, says so and names the tag.

The engine walks the Cc unit count upward. For each count it sets the tail
from gm1 = 2 pi f Cc with the pair at a gm/Id of 23, starts M7 at the slew
floor of DR-4 at the point that needs most, and grows M7 until the phase
margin and gain hold at every point or the supply row is spent. The tail
grows until the unity-gain frequency holds at every point. Rz is the unit
count with the most phase margin on the typical corner and on the worst
corners found so far, among those that keep the nulling zero at least twice
the closed-loop real part away at tt. M6 has the load's current density
times the mirror ratio. When no candidate meets every target, the engine
keeps the one whose relative shortfalls of unity-gain frequency, phase
margin and gain sum least.

| Constraint | Kind | Where |
|---|---|---|
| I7 >= 1.2 I_tail (1 + CL / Cc), Cc at cap bcs (DR-4) | sets the least M7 | every point |
| supply at most 150 uA with 3 sigma of the reference's spread (DR-14) | hard | every point |
| mirror doublet at least 5 times the crossover (DR-1) | hard | every point |
| nulling zero at least twice the closed-loop real part | hard | tt, 27 C |
| VDS at least vdsat + 50 mV at vcm | hard | every point |
| M5 and M7C saturated with OUT and the inputs at 0.5 V | hard | every point |
| unity-gain frequency at least 20 MHz + 10 % | target | every point |
| phase margin at least 60 + 5 degrees | target | every point |
| DC gain at least 60 + 3 dB | target | every point |
| M7 at least 50 mV above vdsat | target, set by VBC | every point |

The sigma of the reference's current is 3.9 % at -40 and 27 C and 1.8 % at
125 C (Bias reference note, Mismatch). The 10 % on the unity-gain frequency
covers about 8 % of gm1 from that spread at ss_wcs, -40 C and a little
extracted wiring. The 3 dB on the gain covers the NMOS output resistance
that mismatch and extraction take.

A target that no candidate meets does not stop the engine. It writes each
miss under `[misses]` in the design file and prints it. A rule that the
decided Cc count breaks is written there too, as `rule_1` and so on. A hard constraint
that no candidate meets stops the engine with an error that names it, and no
design file is written. Three sigma of 300 %, for example, stops it on the
supply row at the slew floor of DR-4.

## Results of the model

| Figure | tt, 27 C | Worst point |
|---|---|---|
| DC gain | 68.8 dB | 63.6 dB at ff_bcs_lowvdd, 125 C |
| unity-gain frequency | 33.1 MHz | 25.7 MHz at ss_wcs, 125 C |
| phase margin | 68.9 deg | 62.6 deg at ff_bcs_lowvdd, -40 C |
| supply with 3 sigma | 81.6 uA nominal | 143.9 uA at ff_bcs, 125 C |
| M7 above vdsat | 147 mV | 39 mV at ff_bcs_lowvdd, 125 C |
| mirror doublet over crossover | | 6.3 at ff_bcs, -40 C |
| nulling zero over the closed-loop real part | 1.65 | |
| p2, exact and time-constant estimate | -78.3 and -54.0 MHz | |
| nulling zero | -67.6 MHz | |
| overshoot, 100 mV step | 0.0 % | |

These are the model's figures at the decided 12 units. At the proposal's 15
units it gave 28.9 MHz and 77.8 degrees at tt, 22.1 MHz and 71.7 degrees at
worst, a doublet of 7.1 and a zero 2.01 times the closed-loop real part.
The gain is least at the two hot corners at 1.08 V, where the stages give
25.3 and 38.5 dB at ff_bcs_lowvdd and M2 keeps 0.40 V. Cc does not move it.

At 12 units the model misses three of its own bars, which signoff/pending
lists.

- M7 keeps 39 mV above vdsat at ff_bcs_lowvdd, 125 C, short of 50 mV. Node
  OC follows the reference's VBC, so no size of the core moves it.
- The phase margin is 62.6 degrees at ff_bcs_lowvdd, -40 C, short of the
  65 degree target. The loop bench on the block gives 63.8 degrees there.
- The nulling zero lies 1.65 times the closed-loop real part away at tt,
  under the rule of 2. The step bench on the block shows 7.8 % of
  overshoot at worst, inside the 15 % row.

## Attempts

Each attempt ran `Engine.size` with a copy of the targets file that differs
from the committed one only in the entries named, on one core each. The
first six ran with the load at a gm/Id of 16 and with 4 pair units at least,
the others with 6, which `make size` showed gives the same design as attempt
3. The unity-gain frequency is worst at ss_wcs, 125 C in every attempt but
attempt 4, where it is worst at ss_wcs, -40 C.

| Attempt | Change from the committed targets | Cc units | Phase margin | Unity-gain frequency | DC gain | Run time |
|---|---|---|---|---|---|---|
| 1 | pair at 3 um, load 16 | 11 | 55.0 deg | 21.5 MHz | 61.7 dB | 309 s |
| 2 | pair at 2 um, load 16 | 11 | 63.3 deg | 21.5 MHz | 61.0 dB | 346 s |
| 3 | load 16 | 12 | 77.7 deg | 22.5 MHz | 60.5 dB | 382 s |
| 4 | pair at 1 um, load 16 | 6 | 72.6 deg | 22.0 MHz | 59.7 dB | 351 s |
| 5 | pair gm/Id 25, load 16 | 13 | 77.2 deg | 22.1 MHz | 60.5 dB | 395 s |
| 6 | pair at 2 um and gm/Id 25, load 16 | 12 | 62.8 deg | 21.2 MHz | 61.0 dB | 370 s |
| 7 | load 14 | 7 | 63.9 deg | 22.7 MHz | 59.5 dB | 389 s |
| 8 | load 19 | 11 | 69.8 deg | 22.2 MHz | 61.8 dB | 310 s |
| 9 | load 21 | 11 | 69.7 deg | 22.1 MHz | 62.8 dB | 276 s |
| 10 | none, load 22 | 15 | 71.7 deg | 22.1 MHz | 63.6 dB | 174 s |
| 11 | load 23 | 15 | 70.9 deg | 21.8 MHz | 64.0 dB | 159 s |
| 12 | load 25 | 13 | 67.5 deg | 19.6 MHz | 65.4 dB | 160 s |

The phase margin is least at ff_bcs_lowvdd, 125 C in attempt 1 and at
ff_bcs_lowvdd, -40 C in the others. The gain is least at ss_bcs_lowvdd,
125 C up to a load gm/Id of 21 and at ff_bcs_lowvdd, 125 C above it. A
load gm/Id of 22.5 gave the design of attempt 10.

The pair's length trades phase margin against gain. In saturation M1's cdg,
the drain charge's response to the gate, is several times its cgd, and with
the pair at 3 um it feeds INN forward into the mirror node strongly enough
to put a right-half-plane zero at 125 MHz. At ff_bcs_lowvdd, 125 C in
attempt 1 that zero costs 14 degrees, and a scratch run of the model with
M1's cdg set to zero gave 69.8 degrees against 55.0 and moved the zero to
330 MHz.

The load's gm/Id moves the gain at 1.08 V. Near weak inversion the load's
VSG falls from 0.43 to 0.38 V at tt, which lifts the mirror node and gives M2
more VDS, and M6's gm/gds rises. Beyond 22 the larger load and M6 bring the
mirror doublet and p2 down, and the unity-gain frequency misses within the
supply row.

M7's margin is set by the reference. A scratch run of the bias bench with
six M7C units over its four M7 units, the density that a core with 1.5 M7C
units for each M7 unit would have, gave M7 58 mV at ff_bcs_lowvdd, 125 C but
took beta_ref_cascode_match to 3.25 % at ss_bcs_lowvdd, -40 C, past its 3 %.
We kept one M7C unit over each M7 unit.

## Model against the loop bench

On the core without M7C the model sat 3.7 degrees under the loop bench at
tt, 27 C (61.8 against 65.5 degrees at 14 units of Cc). A nodal model of the
comparison netlist built from ngspice's operating point gave 65.6 degrees,
and switching its parts on one at a time split the offset in three.

| Cause | Degrees | Now |
|---|---|---|
| M7 at vcm carried 71.0 uA where the model put MB's 63.75 uA, since MB sits at a VDS of 0.31 V | 1.7 | gone, M7 sits on node OC near VBN and takes the cascoded copy's current |
| VBN, MB's node with 2.4 pF of gates, moved by OUT through M7's gate-drain capacitance | 1.0 | gone, M7's drain is node OC. With VBN as a node the model of the earlier core with M7C added gave 0.14 degrees more at tt |
| INN's gate load, which the model puts whole on OUT while the bench's tail follows INN | 0.9 | left as it is |

The device tables were not a cause. Read at ngspice's currents, M6's gm and
gds and M7's gds agreed within 0.02 %, and every device's values taken from
ngspice in place of the tables moved the margin by 0.06 degrees.

On the re-sized core the model sits 0.23 to 0.57 degrees under the loop
bench over the 21 points (All 21 points, below). We left INN's gate load as
it is, since the rest of the offset errs on the safe side and is well inside
the comparison's 4 degrees.

## Comparison with ngspice

`make crosscheck` writes the cascoded core from the design file as a flat
netlist with one kit-device line a unit. M7's drain sits on node OC, and M7C
runs from OUT to OC with its gate on VBC. Two ideal sources stand in for the
reference, in this bench only. One feeds MB the TAIL copy's current at the
point, tail_unit times copy_units, and the other holds VBC at the point's
simulated value. Both come from the bias scales file through the engine.

The comparison runs at three kinds of point, each with its own corner,
temperature and bias. A point that holds two roles runs once.

| Point | Taken from | Compared there |
|---|---|---|
| tt, 27 C | | roots, DC gain, phase margin, overshoot at Cc and Cc/2, slew edges at Cc/2, saturation |
| least DC gain of the model | dc_gain_corner and dc_gain_temp under [worst] | DC gain, phase margin, saturation |
| least phase margin of the model | pm_corner and pm_temp under [worst] | DC gain, phase margin, saturation |

For the committed design these are tt, 27 C, ff_bcs_lowvdd, 125 C and
ff_bcs_lowvdd, -40 C.

The loop bench gives the DC gain and the phase margin, and the step bench
the overshoot of a 10 mV step and both slew rates of a 250 mV step. The
roots come from ngspice's pole-zero analysis of a linear netlist written at
the follower's operating point, with the capacitance matrix as
transcapacitance elements. That netlist must match the transistor-level AC
response within 0.5 dB and 3 degrees up to 300 MHz, and a right-half-plane
pole, an extra zero or any message that the parser does not know fails the
run.

### Linear netlist

Identical units in parallel enter the linear netlist as one device. Each of
its elements is one unit's value times the unit count. Scaling the op values
first would count the gate-bulk overlap, nf times lp_cgbov, once per unit
squared. On the committed design that put 44 fF too much on node X from
M6's 84 units, as the admittances of 84 kit units at M6's operating point
showed against the linear elements at 100 MHz. `make crosscheck` then
refused the linear netlist at 100 MHz, 3.6 degrees and 0.5 dB behind the
transistor level. The earlier design, with 32 units of M6, carried about 6 fF too
much and passed.

The rppd units of Rz join as one resistor in the linear netlist, because
ngspice's pz goes astray on nets that only two resistors touch. With the 10
units of the committed design apart, the run with the larger nulling
resistor returned 98 poles, 60 of them in the right half plane from 0.04 Hz
up. The same netlist's matrices, solved with numpy, hold seven poles, all in
the left half plane, and the joined netlist gives those seven in ngspice.
The nulling resistor is enlarged unit by unit before the units join, so its
tag works as before.

Each rppd unit's capacitance to its bulk stays out, because its pole-zero
pairs near 200 GHz would make the nulling zero's tag ambiguous. In the
transistor-level bench with only Rz replaced by its resistance, the loop
gain moves by +0.02 dB and +0.15 deg at 100 MHz, which is the whole of what
the linear netlist now differs there.

### Slew step

We compare the slew rates at half the design's Cc, where M7 limits the
falling edge and the tail the rising one, so the two rates differ (DR-12).
The engine takes the rising rate as I_tail / (Cc + Cf). On the falling edge
M6 turns off while node X still rises, so M7 pulls OUT down against the tail
current arriving through Cc, at (I7 - I_tail) / C2. Each edge is the lesser
of its rate and the steepest slope of the linear response to the same step,
which is what the step bench's largest slope between neighbouring points
reads. Simulation agrees within 9 %, so the slew model stands as it was.

The step is 250 mV, SLEW_STEP in the comparison, and the table prints it.
It must slew on both edges and keep M5, M7 and M7C saturated at both levels
at every point (DR-16). We chose it on the first cascoded sizing of this
work, with the pair at 3 um and 11 units of Cc. The step bench on that
comparison netlist at tt and half Cc, run through havic.sizing.ngspice with
vstep set for each row, gave these rates, where the engine predicted
33.5 V/us rising and 20.6 V/us falling.

| Step | Rising | Falling |
|---|---|---|
| 100 mV | 21.4 V/us | 16.2 V/us |
| 200 mV | 29.4 V/us | 20.7 V/us |
| 250 mV | 31.0 V/us | 21.4 V/us |
| 300 mV | 32.0 V/us | 21.9 V/us |
| 400 mV | 33.2 V/us | 22.4 V/us |

On that sizing a 300 mV step's low level of 0.45 V left M7C 21.1 mV under
its saturation voltage at ss_bcs_lowvdd, 125 C in a run of `havic
crosscheck` with SLEW_STEP at 0.3 V, so we took 250 mV. For saturation the
comparison runs the follower's operating point with the input at each level, 0.475 and 0.725 V, and reads
vds and vdss of every unit of M5, M7 and M7C from ngspice. A unit below its
vdss fails the row, and so does a unit or a value that is missing.

The 100 mV falling slope at the design's Cc is no longer compared. It stays
under both slew rates and cannot show a swapped edge (DR-12), and the two
slew rows replace it.

### Tolerances

| Figure | Points | Tolerance |
|---|---|---|
| p2, nulling zero, mirror pole | tt | 35 %, zero and poles in the same half plane |
| DC gain | every point | 3 dB, half the 6 dB of a factor of 2 |
| phase margin | every point, and tt at Cc/2 | 4 deg |
| overshoot, 10 mV step | tt, Cc and Cc/2 | 30 %, at least 0.5 points |
| rising and falling slew, 250 mV step | tt, Cc/2 | 30 % each |
| M5, M7 and M7C saturation | every point, both levels | vds at least vdss for every unit |

### Results

On the design with 12 units of Cc, and 6 for Cc/2, `make crosscheck` took
28.7 s, of which 24.8 s simulated with two ngspice jobs. Every figure is
within tolerance.

| Figure | Case | Engine | ngspice | Error |
|---|---|---|---|---|
| p2 | tt, Cc | -78.27 MHz | -78.49 MHz | 0.2 % |
| nulling zero | tt, Cc | -67.60 MHz | -67.49 MHz | 0.2 % |
| mirror pole | tt, Cc | -227.4 MHz | -229.9 MHz | 1.1 % |
| DC gain | tt, Cc | 68.82 dB | 67.93 dB | +0.89 dB |
| phase margin | tt, Cc | 68.87 deg | 69.19 deg | -0.32 deg |
| overshoot, 10 mV | tt, Cc | 0.00 % | 0.02 % | -0.02 points |
| phase margin | tt, Cc/2 | 42.22 deg | 42.58 deg | -0.36 deg |
| overshoot, 10 mV | tt, Cc/2 | 26.57 % | 26.25 % | +0.32 points |
| rising slew, 250 mV | tt, Cc/2 | 32.17 V/us | 29.90 V/us | +7.6 % |
| falling slew, 250 mV | tt, Cc/2 | 21.41 V/us | 20.79 V/us | +3.0 % |
| DC gain | ff_bcs_lowvdd, 125 C | 63.64 dB | 62.74 dB | +0.90 dB |
| phase margin | ff_bcs_lowvdd, 125 C | 64.58 deg | 64.72 deg | -0.13 deg |
| DC gain | ff_bcs_lowvdd, -40 C | 68.28 dB | 67.56 dB | +0.72 dB |
| phase margin | ff_bcs_lowvdd, -40 C | 62.59 deg | 62.89 deg | -0.30 deg |

The least margin above vdss in the same run is M7's 34.8 mV at
ff_bcs_lowvdd, 125 C with the input at 0.475 V. At tt M7C keeps 65.3 mV and
M5 72.6 mV there.

### Listed misses and planted errors

The command fails on a figure out of tolerance unless signoff/pending lists
it as `havic:miss:crosscheck_` with the figure's key, and it fails on a
listed miss that passes. A row at the typical point has a bare key, such as
`overshoot_cc` or `falling_slew_half_cc`, and a row at another point ends in
its corner and temperature, such as `dc_gain_ss_bcs_lowvdd_125`. No row is
listed now.

tests/test_crosscheck.py applies three planted errors to a copy of the
project and compares against the simulated figures kept in
tests/fixtures/crosscheck_reference.json. That file is build/crosscheck/reference.json
of `make crosscheck` copied over, with one entry per point, and carries the
digest of the design file it was simulated from.

| Planted error | Must fail | Result against the committed reference |
|---|---|---|
| p2 reported at twice its root | p2 | fails |
| nulling zero in the other half plane | nulling zero | fails |
| rising and falling slew rates swapped | both slew rows | falling +54.7 % fails, rising -28.4 % passes |

At the decided 12 units the engine's rates at half Cc, 6 units, lie 1.50
times apart. Swapped, the engine's 21.41 V/us meets the simulated rising
29.90 V/us, which is -28.4 % and inside the row's 30 %, and its 32.17 V/us
the falling 20.79 V/us, which is +54.7 %. The command fails on the falling
row, which test_swapped_edges_fail_the_comparison requires.
test_swapped_edges_fail_both_slew_rows asks for both rows, fails against
this reference, and stays in as an expected failure that signoff/pending
lists as havic:miss:swap_rising_edge. At 11 units the rates lay 1.72 times
apart and both rows failed.

### All 21 points

`havic crosscheck --corners`, which `make crosscheck-corners` runs outside
CI, puts the loop and step benches on the core at every corner at -40, 27
and 125 C. Each point has its own bias, the design's Cc and the corner's
100 mV vstep, and the table prints the benches' figures beside the model's.
On the design with 12 units of Cc `havic crosscheck --corners --jobs 2`
took 78 s, and every run printed its figures.

| Corner | Temperature | DC gain, bench / model | Unity-gain frequency, bench / model | Phase margin, bench / model | Overshoot, bench / model |
|---|---|---|---|---|---|
| tt | -40 C | 69.96 / 70.63 dB | 33.34 / 33.68 MHz | 68.99 / 68.53 deg | 3.35 / 0.00 % |
| tt | 27 C | 67.93 / 68.82 dB | 33.39 / 33.09 MHz | 69.19 / 68.87 deg | 2.97 / 0.00 % |
| tt | 125 C | 65.25 / 66.28 dB | 33.20 / 32.32 MHz | 70.09 / 69.85 deg | 1.36 / 0.00 % |
| ss_wcs | -40 C | 68.28 / 68.74 dB | 24.97 / 26.14 MHz | 73.44 / 72.91 deg | 0.16 / 0.00 % |
| ss_wcs | 27 C | 66.20 / 66.90 dB | 25.63 / 26.04 MHz | 73.41 / 73.02 deg | 0.03 / 0.00 % |
| ss_wcs | 125 C | 63.61 / 64.52 dB | 26.07 / 25.73 MHz | 74.03 / 73.75 deg | 0.02 / 0.00 % |
| ff_bcs | -40 C | 71.25 / 71.96 dB | 43.55 / 42.73 MHz | 63.27 / 63.00 deg | 8.01 / 4.82 % |
| ff_bcs | 27 C | 69.22 / 70.13 dB | 42.79 / 41.56 MHz | 63.85 / 63.65 deg | 7.49 / 4.13 % |
| ff_bcs | 125 C | 66.16 / 67.15 dB | 41.96 / 40.44 MHz | 65.18 / 64.99 deg | 5.57 / 2.73 % |
| sf | -40 C | 70.30 / 70.86 dB | 32.47 / 33.43 MHz | 69.04 / 68.49 deg | 3.16 / 0.00 % |
| sf | 27 C | 68.19 / 68.98 dB | 32.71 / 32.90 MHz | 69.32 / 68.92 deg | 2.77 / 0.00 % |
| sf | 125 C | 65.34 / 66.36 dB | 32.59 / 32.10 MHz | 70.30 / 70.00 deg | 1.15 / 0.00 % |
| fs | -40 C | 69.66 / 70.41 dB | 34.25 / 33.97 MHz | 68.93 / 68.58 deg | 3.54 / 0.00 % |
| fs | 27 C | 67.69 / 68.66 dB | 34.11 / 33.30 MHz | 69.05 / 68.80 deg | 3.17 / 0.00 % |
| fs | 125 C | 65.10 / 66.16 dB | 33.87 / 32.58 MHz | 69.88 / 69.69 deg | 1.59 / 0.00 % |
| ff_bcs_lowvdd | -40 C | 67.56 / 68.28 dB | 39.18 / 38.41 MHz | 62.89 / 62.59 deg | 8.31 / 5.09 % |
| ff_bcs_lowvdd | 27 C | 65.62 / 66.51 dB | 39.00 / 37.81 MHz | 63.44 / 63.24 deg | 7.83 / 4.42 % |
| ff_bcs_lowvdd | 125 C | 62.74 / 63.64 dB | 38.81 / 37.23 MHz | 64.72 / 64.58 deg | 5.96 / 3.04 % |
| ss_bcs_lowvdd | -40 C | 67.43 / 67.82 dB | 33.39 / 35.01 MHz | 65.04 / 64.27 deg | 6.07 / 3.51 % |
| ss_bcs_lowvdd | 27 C | 65.42 / 66.04 dB | 34.03 / 34.78 MHz | 65.00 / 64.45 deg | 6.18 / 3.30 % |
| ss_bcs_lowvdd | 125 C | 62.93 / 63.74 dB | 34.40 / 34.31 MHz | 65.64 / 65.29 deg | 5.04 / 2.41 % |

| Figure | Model minus ngspice, over the 21 points |
|---|---|
| DC gain | +0.39 to +1.06 dB |
| unity-gain frequency | -4.1 to +4.9 % |
| phase margin | -0.77 to -0.14 deg |
| overshoot | -3.54 to -0.02 points |

The least simulated DC gain is 62.74 dB at ff_bcs_lowvdd, 125 C, the least
unity-gain frequency 24.97 MHz at ss_wcs, -40 C, and the least phase margin
62.89 deg with the largest overshoot, 8.31 %, at ff_bcs_lowvdd, -40 C. The
model's overshoot is that of a small step, while the bench steps 100 mV and
the falling edge slews. The bias comes from ideal sources at the
reference's simulated values, so mismatch and extraction are not in these
figures. The sign-off rows judge the block with beta_ref in place of the
ideal sources (Miller op-amp note), not this comparison core.
