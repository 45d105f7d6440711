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

`make crosscheck` writes the core from the design file as a flat netlist
with one kit-device line a unit and an ideal 5 uA source into MB, and runs
at tt, 27 C. The loop bench gives the phase margin, the step bench the
overshoot of a 10 mV step and the falling slope of a 100 mV step, at the
design's 14 units of Cc and at 7. The roots come from ngspice's pole-zero
analysis of a linear netlist written at the follower's operating point,
with the capacitance matrix as transcapacitance elements. That netlist must
match the transistor-level AC response within 0.5 dB and 3 degrees up to
300 MHz, and a right-half-plane pole, an extra zero or any message that the
parser does not know fails the run.

| Figure | Case | Engine | ngspice | Tolerance | Verdict |
|---|---|---|---|---|---|
| p2 | Cc | -62.3 MHz | -71.4 MHz | 35 % | pass |
| nulling zero | Cc | -81.0 MHz | -78.4 MHz | 35 %, same half plane | pass |
| mirror pole | Cc | no tag | -275.9 MHz | 35 % | fails, listed miss |
| phase margin | Cc | 61.8 deg | 65.5 deg | 4 deg | pass |
| overshoot, 10 mV | Cc | 4.26 % | 1.21 % | 0.5 points | fails, listed miss |
| falling slope, 100 mV | Cc | 12.8 V/us | 11.7 V/us | 30 % | pass |
| phase margin | Cc/2 | 31.7 deg | 35.3 deg | 4 deg | pass |
| overshoot, 10 mV | Cc/2 | 41.3 % | 35.1 % | 30 % | pass |
| falling slope, 100 mV | Cc/2 | 20.7 V/us | 17.0 V/us | 30 % | pass |

The engine's overshoot is the step response of its closed loop, summed from
the residues, and its falling slope is the lesser of the slew rate and the
steepest slope of the second-order step. Both steps stay below the slew rates
here, so a swap of the rising and falling slew rates changes nothing, and the
planted error that swaps them is not caught. The model sits 3.6 to 3.7
degrees under the loop bench at both values of Cc, which is inside the 4
degrees but leaves the small overshoot at Cc four times the simulated one.

The command fails on a figure out of tolerance unless signoff/pending lists
it as `havic:miss:crosscheck_` with the figure's key, and it fails on a
listed miss that passes. tests/test_crosscheck.py applies three planted
errors to a copy of the project and compares against the simulated figures
kept in tests/fixtures/crosscheck_reference.json, which carries the digest of
the design file it was simulated from.

| Planted error | Must fail | Result |
|---|---|---|
| p2 reported at twice its root | p2 | fails |
| nulling zero in the other half plane | nulling zero | fails |
| rising and falling slew rates swapped | falling slope | passes, listed miss |
