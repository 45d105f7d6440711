# Sizing of the Miller op-amp

## Design

`havic size` sizes the core of `miller_opamp` from the device tables and the
targets in havic/sizing/miller_targets.toml, and writes designs/miller_opamp.toml.
The figures below come from the run of `havic size` that wrote the committed
design file, which took 232 s on one core, and from `make crosscheck`, which
took 53 s with two ngspice jobs. Every array is built from 2 um single-finger
units, which is what the tables describe.

| Device | Role | Unit | Units | Current at tt |
|---|---|---|---|---|
| MB | bias diode, the reference's VBN in the comparison bench | nmos 2u / 3u | 4 | 5 uA |
| M1, M2 | input pair | nmos 2u / 3u | 19 each | 5 uA each |
| M3, M4 | mirror load | pmos 2u / 0.3u | 2 each | 5 uA each |
| M5 | tail sink | nmos 2u / 3u | 8 | 10 uA |
| M6 | second stage | pmos 2u / 0.3u | 26 | 63.75 uA |
| M7 | second-stage sink | nmos 2u / 3u | 51 | 63.75 uA |
| Cc | Miller capacitor | cap_cmim 5 x 5 um | 14 | 536 fF |
| Rz | nulling resistor | rppd 1 x 2 um, series | 8 | 4.67 kOhm |

The typical supply current is 84.25 uA with the reference's 10 uA and the
start-up's 0.5 uA, against the 85 uA of DR-5.

## How the engine sizes

The small-signal model has five nodes, the tail, the mirror's gate node, X,
the node between Rz and Cc, and OUT, with the loop broken at INN and INN's
gate capacitance on OUT. Each device enters with gm, gmb, gds and the drain,
gate and source rows of its capacitance matrix from the tables. The matrix
is not symmetric, and we keep it whole because a model with five lumped
capacitors a device missed a trial op-amp's loop gain by 12 degrees at
100 MHz. sympy expands the two determinants of Cramer's rule once, and the
engine takes exact roots, the crossover and the phase margin from them. It
reports the time-constant estimates of the course notes (Miller
Compensation) beside the exact roots.

p2, the mirror pole and the nulling zero are each the root that moves most
when the load, the mirror node's capacitance or Rz grows by 10 %. A tag
stands only when its root moves at least twice as far as any other. The
simulated reference tags its roots the same way.

The engine walks the Cc unit count upward. For each count it sets the tail
from gm1 = 2 pi f Cc with the pair at a gm/Id of 23, starts M7 at the slew
floor of DR-4, and grows M7 until the phase margin holds or the budget of
DR-5 is spent. Rz is the unit count with the most phase margin on the
typical corner and on the worst corners found so far, among those that keep
the nulling zero at least twice the closed-loop real part away at tt. M6
has the load's current density times the mirror ratio.

| Constraint | Kind | Where |
|---|---|---|
| I7 >= 1.2 I_tail (1 + CL / Cc), Cc at cap bcs (DR-4) | sets the least M7 | every count |
| typical supply at most 85 uA (DR-5) | hard | tt, 27 C |
| typical unity-gain frequency at least 29 MHz (DR-5) | hard | tt, 27 C |
| mirror doublet at least 5 times the crossover (DR-1) | hard | every corner |
| nulling zero at least twice the closed-loop real part | hard | tt, 27 C |
| VDS at least vdsat + 50 mV, M5 at the low level of the step | hard | every corner |
| phase margin at least 60 + 5 degrees | target | every corner |
| DC gain at least 60 dB (DR-6) | target | every corner |

The model's corners are the seven corners of the specification at -40, 27
and 125 C, the low-supply crossings ff_bcs_lowvdd and ss_bcs_lowvdd among
them. The results below come from `make size` with all seven. The bias current is typical everywhere except at ss_wcs, -40 C
(0.6 times) and ff_bcs, 125 C (1.66 times), the architecture's planning
figures until the reference is simulated.

A target that no candidate meets does not stop the engine. It keeps the
candidate with the most phase margin at its worst corner, writes each miss
under `[misses]` in the design file and prints it. A hard constraint that no
candidate meets stops the engine with an error that names it, and no design
file is written. A unity-gain frequency of 2 GHz, for example, stops it on the
typical supply current of DR-5.

## Results of the model

| Figure | tt, 27 C | Worst corner |
|---|---|---|
| DC gain | 58.5 dB | 55.1 dB at ss_wcs, 125 C |
| unity-gain frequency | 29.2 MHz | 19.8 MHz at ss_wcs, 125 C |
| phase margin | 61.8 deg | 55.0 deg at ff_bcs_lowvdd, -40 C, bias x1 |
| mirror doublet over crossover | 8.0 | 6.8 at ff_bcs, -40 C |
| overshoot, small step | 4.3 % (second order 7.2 %) | |
| p2, exact and time-constant estimate | -62.3 and -42.5 MHz | |

The model misses three figures that the specification asks at every corner.

- No Cc from 1 to 16 units reaches 65 degrees at every corner within 85 uA.
  The DR-4 floor takes about 1.2 x 2 x 2 pi f CL / (gm/Id), some 50 uA at
  29 MHz, before the phase margin gets any current.
- The DC gain stays under 60 dB at ss_wcs, 125 C. At 1.08 V the mirror node
  sits low and leaves M2 about 0.3 V, and the kit's NMOS reaches a gm/gds of
  only about 40 at L = 3 um.
- The unity-gain frequency falls to 19.8 MHz at ss_wcs, 125 C with the bias
  held at typical.

signoff/pending lists all three. The schematic bench of the whole block
decides all three.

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

For the committed design these are tt, 27 C, ss_bcs_lowvdd, 125 C and
ff_bcs_lowvdd, 125 C.

The loop bench gives the DC gain and the phase margin, and the step bench
the overshoot of a 10 mV step and both slew rates of a 250 mV step. The
roots come from ngspice's pole-zero analysis of a linear netlist written at
the follower's operating point, with the capacitance matrix as
transcapacitance elements. That netlist must match the transistor-level AC
response within 0.5 dB and 3 degrees up to 300 MHz, and a right-half-plane
pole, an extra zero or any message that the parser does not know fails the
run.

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
at every point (DR-16). The step bench on the comparison netlist at tt and
half Cc, run through havic.sizing.ngspice with vstep set for each row, gave
these rates. The engine predicts 33.5 V/us rising and 20.6 V/us falling.

| Step | Rising | Falling |
|---|---|---|
| 100 mV | 21.4 V/us | 16.2 V/us |
| 200 mV | 29.4 V/us | 20.7 V/us |
| 250 mV | 31.0 V/us | 21.4 V/us |
| 300 mV | 32.0 V/us | 21.9 V/us |
| 400 mV | 33.2 V/us | 22.4 V/us |

At 300 mV the low level of 0.45 V left M7C 21.1 mV under its saturation
voltage at ss_bcs_lowvdd, 125 C in a run of `havic crosscheck` with
SLEW_STEP at 0.3 V, so we took 250 mV. For saturation the comparison runs the follower's
operating point with the input at each level, 0.475 and 0.725 V, and reads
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

`make crosscheck` took 89 s, of which 11 s built the device tables and 73 s
simulated with two ngspice jobs. Every figure is within tolerance.

| Figure | Case | Engine | ngspice | Error |
|---|---|---|---|---|
| p2 | tt, Cc | -64.7 MHz | -64.8 MHz | 0.2 % |
| nulling zero | tt, Cc | -81.8 MHz | -77.0 MHz | 6.2 % |
| mirror pole | tt, Cc | -261.4 MHz | -268.4 MHz | 2.6 % |
| DC gain | tt, Cc | 66.89 dB | 66.06 dB | +0.83 dB |
| phase margin | tt, Cc | 62.10 deg | 62.89 deg | -0.79 deg |
| overshoot, 10 mV | tt, Cc | 3.98 % | 3.30 % | +0.69 points |
| phase margin | tt, Cc/2 | 28.34 deg | 29.02 deg | -0.68 deg |
| overshoot, 10 mV | tt, Cc/2 | 46.4 % | 44.4 % | +2.07 points |
| rising slew, 250 mV | tt, Cc/2 | 33.52 V/us | 31.00 V/us | +8.1 % |
| falling slew, 250 mV | tt, Cc/2 | 20.63 V/us | 21.44 V/us | -3.7 % |
| DC gain | ss_bcs_lowvdd, 125 C | 61.69 dB | 60.95 dB | +0.73 dB |
| phase margin | ss_bcs_lowvdd, 125 C | 55.80 deg | 56.60 deg | -0.80 deg |
| DC gain | ff_bcs_lowvdd, 125 C | 61.75 dB | 60.94 dB | +0.81 dB |
| phase margin | ff_bcs_lowvdd, 125 C | 55.05 deg | 55.54 deg | -0.50 deg |

The least margin above vdss in the same run is M7C's 2.6 mV at
ss_bcs_lowvdd, 125 C with the input at 0.475 V. At tt M7C keeps 65.3 mV and
M5 82.6 mV there, and M7 keeps at least 34.8 mV at every point.

With M7C and node OC in the model, the mirror pole is tagged on both sides
and the overshoot at Cc falls within its window, so neither is a listed miss
any more.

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
| rising and falling slew rates swapped | both slew rows | fails, rising -33.4 % and falling +56.4 % |

### All 21 points

`havic crosscheck --corners --jobs 4`, which `make crosscheck-corners` runs
outside CI, puts the loop and step benches on the core at every corner at
-40, 27 and 125 C. Each point has its own bias, the design's Cc and the
corner's 100 mV vstep, and the table prints the benches' figures beside the
model's. On the committed design it took 245 s with four ngspice jobs, and
every run printed its figures.

| Figure | Model minus ngspice, over the 21 points |
|---|---|
| DC gain | +0.42 to +0.97 dB |
| unity-gain frequency | -5.0 to +3.2 % |
| phase margin | -1.27 to -0.49 deg |
| overshoot | -1.73 to +0.58 points |

The model's overshoot is that of a small step, while the bench steps 100 mV
and partly slews at the fast corners. The least simulated phase margin and
DC gain, 55.54 deg and 60.94 dB, and the largest overshoot, 12.11 %, are all
at ff_bcs_lowvdd, 125 C.
