# Bias reference

## Design

`beta_ref` is the beta-multiplier reference from which the op-amp draws every
microamp. Two NMOS devices with a size ratio K = 8 share a PMOS mirror, and
Rs sits in the source of the larger one. The unit device is diode connected
on VG, and the PMOS diode on VBP sits on the K device's drain. A third PMOS
branch of twice the core's current feeds the diode MB, which gives VBN, and
two copies of MB stand for the op-amp's tail and output-stage sinks. A
fourth branch, as large as the core's, feeds a replica of M7C that sits as a
diode on VBN and gives VBC, the gate voltage of the op-amp's output-stage
cascode.

The block file designs/beta_ref.toml lists the instances and their nets, and
`havic netlist` writes netlists/beta_ref.spice from it, every primitive as
its own subcircuit with one kit line a unit.

| Instance | Cell | Primitive | Unit | Devices |
|---|---|---|---|---|
| XPAIR | beta_ref_pair | mos_array, centre pattern, dummy ring | nmos 4u / 2u, 2 fingers | A unit device in the centre of 3 x 3, B the K = 8 device around it |
| XPMOS | beta_ref_pmos | current_mirror, a dummy at each end | pmos 2u / 2u | A diode on VBP 2 units, B to VG 2 units, C to VBN 4 units, E to VBC 2 units |
| XRS | beta_ref_rs | rppd_array, series | rppd 1u x 7.8u | Rs, 18 units |
| XMIRROR | beta_ref_mirror | current_mirror, a dummy at each end | nmos 2u / 3u | A diode MB on VBN 6 units, two of them the replica of M7, B to TAIL 4 units, C to SINK 4 units |
| XCASCODE | beta_ref_cascode | mos_array, a dummy at each end | nmos 2u / 0.75u | A the replica of M7C, a diode from VBC to VBN, 3 units |
| XSTART | beta_ref_start | mos_array, a dummy at each end | nmos 2u / 3u | A with its gate on KICK pulls VBP down, B with its gate on VBN pulls KICK down, both with their sources on VSS_START |
| XPULL | beta_ref_pull | mos_array, a dummy at each end | pmos 0.15u / 10u | four devices in series from VDD to KICK, gates on VSS |

MB has the unit of the op-amp's design file at the density that the design
file plans, 5 uA in four units (Sizing of the Miller op-amp), so M5 and M7
mirror it at about 1.25 uA a unit. The VBC branch's current joins MB's on
VBN, and MB has two more units for it, so the density on VBN is as it was
and VBN moved by less than 1 mV when the VBC branch was added.

The README's section Block files lists the block's ports in the order of
its block file.

The unit device and MB run in moderate inversion at long channels, with
gm/Id of 17 and 15 at tt, 27 C, and the K device in weak inversion at an
eighth of the unit's density, with 27.5. Rs drops 92 mV. These figures come
from operating points at tt, 27 C that read the devices' gm and ids and the
voltage across Rs by name, scratch decks not kept in the repository. To
first order, a millivolt of threshold mismatch between the unit and the K
device therefore moves the current by about 1 % (DR-10).

### Start-up

The reference also has a state with no current, VBP at VDD and VBN at 0 V.
There XSTART's B is off, so XPULL holds KICK high and XSTART's A sinks
current from VBP. That turns the PMOS mirror on, VBN rises, B pulls KICK to
a few millivolts and A turns off. After start the branch draws only the
chain's current of 0.08 to 0.26 uA.

The sources of A and B go to a ground pin of their own, VSS_START, while
their bulk, the dummies and the ptap ring stay on VSS. The chain's current
leaves through B and VBP's through A, so after start the branch's current
leaves the cell through VSS_START, and the bias bench measures it there
with a source that holds the pin at 0 V. A bench that read the devices by
name would stop on an extracted netlist, which renumbers them. In the
op-amp VSS_START joins VSS.

## Layout

`make layouts` builds the seven arrays and then composes the block from the
floorplan in designs/beta_ref.toml (README, Layout of a block). Only the
pair keeps a ring of dummies, since it is the one matched array of more than
one row. Every other MOS array is one row with a dummy at each end, which
keeps a neighbour on both sides of every unit and takes 45 to 51 % of the
height that the ring took.

![beta_ref layout](beta_ref_layout.png)

The picture is drawn by `make pictures` (havic/blocks/picture.py) from the
built GDS. The outlines are the GDS bounding boxes, guard rings included,
as `havic compose` printed them at commit 58f1cef.

| Instance | Cell | Row | Outline, um | Area, um2 |
|---|---|---|---|---|
| XPULL | beta_ref_pull | 0 | 73.515 x 7.53 | 553.6 |
| XSTART | beta_ref_start | 1 | 21.38 x 8.79 | 187.9 |
| XPMOS | beta_ref_pmos | 1 | 43.235 x 9.23 | 399.1 |
| XCASCODE | beta_ref_cascode | 1 | 13.19 x 7.75 | 102.2 |
| XMIRROR | beta_ref_mirror | 2 | 70.06 x 8.27 | 579.4 |
| XPAIR | beta_ref_pair | 3 | 31.86 x 30.67 | 977.1 |
| XRS | beta_ref_rs | 3 | 41.76 x 11.38 | 475.2 |
| all seven | | | | 3,274.5 |
| beta_ref | | | 82.69 x 71.57 | 5,918 |

The pull-up chain sits at the bottom, below the start-up branch that it
feeds, so KICK joins in the channel between them. The start-up, the PMOS
mirror and the replica of M7C share row 1, and VBN, VBC and VBP meet the
bias mirror in the channel above it. The pair and Rs share the top row, and
VBP and VG cross the bias mirror to it on Metal5 bridges. The pins of VBN,
VBC, TAIL, SINK and VSS_START sit on their Metal4 tracks in channel 2, VSS
on the left side strap and VDD on the right one.

The arrays take 55 % of the outline. The five channels take about
1,260 um2 across the arrays' width, and the side straps with their
clearances about 260 um2. The remaining 1,130 um2 is mostly the space above
Rs, which the pair's height leaves beside it in the top row, and the ends of
the shorter rows. The composer draws every channel from side to side, so that space
cannot hold another array.

## Cascode bias

M7C sits between OUT and M7 with its gate on VBC (architecture, Operating
point). VBC must hold node OC, the drain of M7, high enough to keep M7
saturated and low enough to keep M7C saturated with OUT at 0.5 V, at every
corner. A plain diode cannot, because its voltage rises with heat while VBN
falls (DR-13).

E in XPMOS sends the core's current, 2.5 uA at tt, 27 C, into XCASCODE, three
units of M7C's size wired as a diode from VBC to VBN. The current leaves
through VBN into MB, whose two extra units stand for M7 under the replica.
VBC is therefore VBN plus the gate-source voltage
of an M7C unit at the replica's density, and node OC in the output stage
sits that voltage less M7C's own below VBC. Both devices carry the same body
bias, so OC follows VBN over process and temperature.

The replica of M7 has its drain on VBN rather than on a node of its own, so
it is part of MB. A free node would sit wherever M7's output conductance balances the feed
against the replica's current. In a copy of the netlist with that node left
free, 25 nA more into it (1 % of the feed) raised it by 20 mV at tt, 27 C,
and it sat 21 mV under VBN without the extra current, because the feed's
PMOS sees a different drain voltage from MB's.

### Density and length

The bias bench holds a cascoded copy of MB, four 2u / 3u units each under
one M7C unit, for the output stage. Its rows ask for a change of at most 1 %
between its drain at 0.5 V and at VDD - 0.2 V, and for a current at vcm
within 3 % of the TAIL copy's at 0.3 V. We ran the bias bench at the seven
corners and three temperatures on edited copies of the netlist and the
bench of commit 1001f81, with M7C's length and the replica's unit count
changed. These were scratch runs, not kept in the repository.

| M7C unit | Replica units | Worst change | Worst match | Least M7 margin | Least M7C margin |
|---|---|---|---|---|---|
| 2u / 0.5u | 2, M7C's density | 1.001 % | 3.16 % | 57 mV | 15 mV |
| 2u / 0.5u | 3 | 0.998 % | 2.62 % | 40 mV | 33 mV |
| 2u / 0.75u | 2, M7C's density | 0.904 % | 3.22 % | 57 mV | -7 mV |
| 2u / 0.75u | 3 | 0.902 % | 2.64 % | 37 mV | 27 mV |
| 2u / 1u | 2, M7C's density | 0.843 % | 3.25 % | 57 mV | 0 mV |

The margins are node OC above M7's saturation voltage, and OUT at 0.5 V
above node OC plus M7C's, both as the kit's model reports vdss. The worst
change falls at ff_bcs, -40 C, the worst match at ss_bcs_lowvdd, -40 C, the
least M7 margin at ff_bcs_lowvdd, 125 C and the least M7C margin at
ss_bcs_lowvdd, 125 C, in every line.

At M7C's own density the copy carries more than 3 % above the TAIL copy at
ss_bcs_lowvdd, -40 C. VBN is 367 mV there, so the TAIL copy's drain sits
67 mV under MB's while the copy's sits near VBN, and the kit's NMOS output
conductance turns the difference into current. At 0.5 um the change misses
1 % at ff_bcs, -40 C. We therefore take M7C's unit at 2u / 0.75u and run the
replica at two thirds of M7C's density, which lowers node OC by about
20 mV. That leaves M7 37 mV above its saturation voltage at ff_bcs_lowvdd,
125 C, short of the 50 mV that the architecture asks. In every line of the
table, the replica density that buys match margin at the slow cold corner
costs M7 margin at the fast hot one, and no line meets both the rows and
50 mV. The re-sizing takes M7C as one 2u / 0.75u unit for each M7 unit, and
its pending rows carry the M7 margin.

## Operating point

The figures come from `signoff sim signoff/opamp.toml bias --schematic
--samples 0 --corner tt,ss_wcs,ff_bcs,sf,fs,ff_bcs_lowvdd,ss_bcs_lowvdd
--at temp=-40,27,125` at commit 1001f81. MB and the replica of M7 were two
devices on the same nets then and are one six-unit device since, and the
same command on the merged netlist printed the same figures, all but one to
every printed digit and that one, a change, 0.00001 % apart.
iref is the current into TAIL held at 0.3 V, isink the current into SINK
held at vcm, start-up the current out of VSS_START and idd the block's
current from VDD, the VBC branch included. The start-up column comes from
`signoff sim signoff/opamp.toml bias --schematic -j 2` on commit 45bae83,
which printed the other figures of the table to the last digit as on commit
d42853b. There the bench added the currents of the chain's first device and
of A, read by name, and gave 0.02 to 0.26 % more. The most is at ff_bcs,
125 C, where the chain loses 0.55 nA between its first and its last device.

| Corner | Temp | iref uA | isink uA | start-up uA | idd uA | VBN mV |
|---|---|---|---|---|---|---|
| tt | -40 | 3.78 | 4.33 | 0.186 | 9.74 | 324 |
| tt | 27 | 4.95 | 5.54 | 0.145 | 12.54 | 310 |
| tt | 125 | 6.94 | 7.56 | 0.128 | 17.39 | 292 |
| ss_wcs | -40 | 3.07 | 3.55 | 0.114 | 8.04 | 356 |
| ss_wcs | 27 | 4.07 | 4.59 | 0.088 | 10.45 | 338 |
| ss_wcs | 125 | 5.76 | 6.31 | 0.075 | 14.55 | 317 |
| ff_bcs | -40 | 4.59 | 5.23 | 0.264 | 11.68 | 295 |
| ff_bcs | 27 | 5.97 | 6.63 | 0.210 | 14.97 | 283 |
| ff_bcs | 125 | 8.38 | 9.07 | 0.203 | 20.84 | 271 |
| sf | -40 | 3.75 | 4.30 | 0.199 | 9.78 | 345 |
| sf | 27 | 4.92 | 5.51 | 0.156 | 12.62 | 330 |
| sf | 125 | 6.92 | 7.54 | 0.132 | 17.47 | 313 |
| fs | -40 | 3.80 | 4.35 | 0.172 | 9.68 | 305 |
| fs | 27 | 4.96 | 5.55 | 0.134 | 12.46 | 290 |
| fs | 125 | 6.97 | 7.58 | 0.127 | 17.32 | 273 |
| ff_bcs_lowvdd | -40 | 4.28 | 4.88 | 0.165 | 10.80 | 291 |
| ff_bcs_lowvdd | 27 | 5.59 | 6.22 | 0.132 | 13.95 | 278 |
| ff_bcs_lowvdd | 125 | 7.88 | 8.55 | 0.139 | 19.55 | 265 |
| ss_bcs_lowvdd | -40 | 3.85 | 4.41 | 0.114 | 10.09 | 367 |
| ss_bcs_lowvdd | 27 | 5.10 | 5.71 | 0.088 | 13.16 | 353 |
| ss_bcs_lowvdd | 125 | 7.24 | 7.88 | 0.075 | 18.42 | 339 |

From tt, 27 C the TAIL copy grows 1.693 times at ff_bcs, 1.32 V, 125 C and
falls to 0.620 at ss_wcs, 1.08 V, -40 C. Taken one step at a time at tt, the
heat from 27 to 125 C gives 1.40, the supply of 1.32 V 1.03, the bcs
resistor 1.13 and the ff devices 1.04 (runs of commit 08de81c, before the
VBC branch). VBN stays at 265 mV or more, about twice 4 UT at 125 C.

The cascoded copy, with the same runs:

| Corner | Temp | VBC mV | OC mV | M7 margin mV | M7C margin mV | icasc uA | change % | match % |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 660 | 307 | 196 | 98 | 3.80 | 0.84 | 0.57 |
| tt | 27 | 608 | 290 | 145 | 89 | 4.93 | 0.82 | -0.27 |
| tt | 125 | 535 | 270 | 67 | 69 | 6.88 | 0.76 | -0.90 |
| ss_wcs | -40 | 736 | 335 | 228 | 72 | 3.14 | 0.74 | 2.27 |
| ss_wcs | 27 | 680 | 316 | 176 | 66 | 4.11 | 0.72 | 0.97 |
| ss_wcs | 125 | 600 | 291 | 95 | 51 | 5.75 | 0.66 | -0.14 |
| ff_bcs | -40 | 588 | 280 | 165 | 124 | 4.55 | 0.90 | -0.88 |
| ff_bcs | 27 | 540 | 265 | 116 | 112 | 5.89 | 0.87 | -1.32 |
| ff_bcs | 125 | 477 | 251 | 40 | 85 | 8.25 | 0.86 | -1.55 |
| sf | -40 | 706 | 325 | 215 | 80 | 3.81 | 0.86 | 1.58 |
| sf | 27 | 654 | 308 | 163 | 71 | 4.95 | 0.83 | 0.56 |
| sf | 125 | 583 | 288 | 84 | 50 | 6.90 | 0.77 | -0.24 |
| fs | -40 | 616 | 289 | 179 | 116 | 3.78 | 0.82 | -0.40 |
| fs | 27 | 564 | 272 | 128 | 107 | 4.91 | 0.80 | -1.08 |
| fs | 125 | 491 | 252 | 50 | 87 | 6.86 | 0.76 | -1.55 |
| ff_bcs_lowvdd | -40 | 582 | 276 | 164 | 128 | 4.24 | 0.64 | -1.07 |
| ff_bcs_lowvdd | 27 | 532 | 261 | 114 | 117 | 5.50 | 0.61 | -1.53 |
| ff_bcs_lowvdd | 125 | 466 | 245 | 37 | 92 | 7.74 | 0.61 | -1.78 |
| ss_bcs_lowvdd | -40 | 755 | 345 | 234 | 60 | 3.95 | 0.70 | 2.64 |
| ss_bcs_lowvdd | 27 | 706 | 328 | 182 | 51 | 5.18 | 0.67 | 1.47 |
| ss_bcs_lowvdd | 125 | 638 | 310 | 104 | 27 | 7.28 | 0.61 | 0.54 |

VBC runs from 466 mV at ff_bcs_lowvdd, 125 C to 755 mV at ss_bcs_lowvdd,
-40 C. The uncascoded SINK copy at vcm carries 8 to 16 % more than the
TAIL copy at 0.3 V, from the kit's NMOS output conductance. The cascoded
copy at vcm stays within -1.78 and +2.64 % of the TAIL copy, so an output
stage under M7C follows the reference as the TAIL copy does. Its drain
moved from 0.5 V to VDD - 0.2 V changes it by 0.61 to 0.90 %.

## Budget for the op-amp

The VBC branch adds 2.5 uA at tt, 27 C and 4.1 uA at ff_bcs, 125 C, where
the reference now draws 20.8 uA. M7 under M7C grows 1.672 times from tt,
27 C to ff_bcs, 1.32 V, 125 C, a little less than the TAIL copy's 1.693, where
a plain M7 at vcm drew 8 to 16 % more than its design file counts. The
sizing engine reads these scales, VBC and the reference's own current from
the scale file below, and holds the 150 uA of the supply row at every corner
with 3 sigma of the reference's spread, 143.9 uA at worst at ff_bcs, 125 C
(Sizing of the Miller op-amp).

## Bias scales

`make scales` runs the bias bench through `signoff sim` at the seven corners
and three temperatures and writes havic/sizing/bias_scales.toml. Each scale
is a copy's current over its current at tt, 27 C. M5 takes the TAIL copy's
scale and M7 the cascoded copy's at vcm. The file also keeps VBC and the
reference's own supply current at each point. The file in the repository
was written on the circuit of commit ea32aef, and its currents agree with
the operating-point tables above.

| Corner | TAIL -40 C | TAIL 27 C | TAIL 125 C | Cascoded -40 C | Cascoded 27 C | Cascoded 125 C |
|---|---|---|---|---|---|---|
| tt | 0.764 | 1 | 1.403 | 0.770 | 1 | 1.394 |
| ss_wcs | 0.620 | 0.822 | 1.164 | 0.636 | 0.833 | 1.165 |
| ff_bcs | 0.929 | 1.206 | 1.693 | 0.923 | 1.194 | 1.672 |
| sf | 0.758 | 0.996 | 1.399 | 0.772 | 1.004 | 1.399 |
| fs | 0.768 | 1.003 | 1.409 | 0.767 | 0.995 | 1.390 |
| ff_bcs_lowvdd | 0.866 | 1.130 | 1.594 | 0.859 | 1.115 | 1.570 |
| ss_bcs_lowvdd | 0.778 | 1.032 | 1.464 | 0.800 | 1.050 | 1.476 |

The cascoded copy grows a little less than the TAIL copy at the fast
corners and a little more at the slow ones, by at most 2.9 %, at
ss_bcs_lowvdd, -40 C. The planning scales that the sizing engine held
before it read this file, 0.6 and 1.66, lie 3 % under the least and 2 %
under the greatest of these.

## Window

`havic window` derives the window of the iref rows from the sized op-amp.
The least current at a temperature is the TAIL copy's 4.9465 uA at tt,
27 C times the least bias scale with which the engine's model keeps the
op-amp's 20 MHz row at every corner. The most is the current at which the
cascoded op-amp as sized, with the reference's own current, draws the 150 uA
of the supply row. It takes the corner that draws most for each microamp of
iref, ss_bcs_lowvdd at every temperature, with 16.61 uA at 125 C against
16.30 uA at ff_bcs. The slow corner with wcs passives sets the least at every
temperature, and the least grows with temperature because gm/Id falls as the
silicon heats.

| Temperature | Least scale | Least uA | Most uA | Least simulated uA | Greatest simulated uA |
|---|---|---|---|---|---|
| -40 C | 0.5533 | 2.74 | 8.85 | 3.07 | 4.59 |
| 27 C | 0.7347 | 3.64 | 8.95 | 4.07 | 5.97 |
| 125 C | 1.0503 | 5.20 | 9.03 | 5.76 | 8.38 |

The window comes from `make window` on the design file of the re-sized core
with M7C and the search's 15 units of Cc, and the simulated currents from the
operating-point runs above over all seven corners. The rows
beta_ref_current_cold, beta_ref_current_room and beta_ref_current_hot hold
these windows at every corner.

Simulation of the block then decided 12 units of Cc (Miller op-amp note,
Least Cc). The smaller Cc needs less gm1 for 20 MHz, so `make window` on
that design file lowers the least current and leaves the most as it was.
We keep the rows at the narrower window above, which lies inside the new
one, and tests/test_window.py holds them inside it.

| Temperature | Least scale | Least uA | Most uA |
|---|---|---|---|
| -40 C | 0.4723 | 2.34 | 8.85 |
| 27 C | 0.6247 | 3.09 | 8.95 |
| 125 C | 0.8865 | 4.39 | 9.03 | The window of the
core without M7C ran from 2.66 to 8.90 uA at -40 C and from 5.08 to 8.90 uA
at 125 C.

## Mismatch

We ran 300 fixed-seed mismatch samples at each end of the window, with
`signoff sim signoff/opamp.toml bias --schematic --samples 300` at ff_bcs,
125 C and at ss_wcs, -40 C, on the design of commit af47aae.

| Corner | Nominal uA | Sigma uA | Sigma % | Extreme of 300 | Bound | Margin from nominal |
|---|---|---|---|---|---|---|
| ff_bcs, 125 C | 8.39 | 0.153 | 1.8 | 8.86 | most 9.03 | 4.2 sigma |
| ss_wcs, -40 C | 3.09 | 0.121 | 3.9 | 2.76 | least 2.74 | 2.9 sigma |

The length of the Rs unit sets where the nominal current falls in the
window. We chose 7.8 um between 8 um and 7.75 um, which would each leave
2.9 sigma at one end of the earlier window (2.66 to 8.90 uA), the low end
for 8 um and the high end for 7.75 um, from nominal runs at those lengths
and the sigmas above. At 7.8 um both ends kept about the same margin. The
window of the re-sized core leaves 2.9 sigma at the low end and 4.2 sigma at
the high end, and the extremes of the 300 samples lie inside it. We kept
7.8 um. The rows beta_ref_current_cold_mismatch and
beta_ref_current_hot_mismatch each run 30 fixed-seed samples at these two
points, and every sample must hold.

The cascode rows ran with the same command at commit 1001f81, the figures
of each sample read from its log.

| Corner | Figure | Nominal | Mean | Sigma | Extreme of 300 | Limit | Samples outside | Margin from nominal |
|---|---|---|---|---|---|---|---|---|
| ff_bcs, 125 C | change | 0.861 % | 0.863 % | 0.008 % | 0.888 % | 1 % | 0 | 18 sigma |
| ss_wcs, -40 C | change | 0.740 % | 0.740 % | 0.006 % | 0.757 % | 1 % | 0 | 41 sigma |
| ff_bcs, 125 C | match | -1.55 % | -1.54 % | 1.08 % | -4.96 % | -3 % | 25 | 1.3 sigma |
| ss_wcs, -40 C | match | 2.27 % | 2.35 % | 2.50 % | 8.87 % | 3 % | 116 | 0.3 sigma |

The change row keeps its margin over mismatch, because both of its
currents come from the same devices. The match row does not. It compares
two separate 4-unit copies of 2u / 3u, whose currents differ by 1.1 % sigma
hot and 2.5 % sigma cold, where the devices run deeper in weak inversion.
That spread belongs to the bench's two copies. The op-amp's M7 has 51
units and mirrors MB, six units, so its own current
spreads with MB as M5's does. Over the same samples node OC moved by
2.5 mV sigma and VBC by 3.1 to 3.2 mV sigma, and M7 kept at least 32 mV
above its saturation voltage at ff_bcs, 125 C.

## Start

The bias_start bench releases the reference from the zero-current state, VBP
at VDD and VBN and VBC at 0 V, and ramps its supply from 0 V, and prints the
longer of the two times to within 2 % of the live current. The run lasts
7 us, so it measures starts up to 4 us after the ramp and 5 us after the
release. The figures below that name an earlier commit come from a 12 us
run, which measured up to 9 us and 10 us.

`signoff sim signoff/opamp.toml bias_start --schematic --samples 0 --corner
tt,ss_wcs,ff_bcs,sf,fs,ff_bcs_lowvdd,ss_bcs_lowvdd --at temp=-40,27,125` at
commit 1001f81 gave 0.111 to 0.140 us at every corner and temperature, set
each time by the release. The row beta_ref_start allows 2 us. With the
branch on VSS_START, `signoff sim signoff/opamp.toml bias_start --schematic
-j 2` on commit 45bae83 printed every figure as on commit d42853b, to the
last digit.

We ran the same command on a copy of commit 1001f81 with the fault
startup_removed applied, which leaves XSTART and XPULL out.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | dead, voided | starts by leakage, 5.60 us | 0.40 us |
| ss_wcs | dead, voided | dead, voided | 0.76 us |
| ff_bcs | dead, voided | starts by leakage, 1.59 us | 0.25 us |
| sf | dead, voided | starts by leakage, 8.35 us | 0.46 us |
| fs | dead, voided | starts by leakage, 3.73 us | 0.35 us |
| ff_bcs_lowvdd | dead, voided | starts by leakage, 1.78 us | 0.26 us |
| ss_bcs_lowvdd | dead, voided | dead, voided | 0.74 us |

The zero-current state holds for the whole 12 us run at every corner at
-40 C and at both slow corners at 27 C, and the fault fails the row at each
of them. At 27 C the junction leakage starts the other corners, after 1.6 to
8.4 us, and at 125 C within 0.8 us, so there the zero-current state does not
persist. The fault passes the 2 us row at both fast corners at 27 C and at
every corner at 125 C. The power-up ramp alone starts the reference without
its branch at every corner, after up to 7.7 us at the slow corners at
-40 C, which is why the release case is there (DR-2).

Under the fault VSS_START stays a pin of the cell and reaches nothing
inside it, so the benches keep the cell's pins. On a copy of commit 45bae83
with the fault applied, `signoff sim signoff/opamp.toml bias_start
--schematic --samples 0 --corner
tt,ss_wcs,ff_bcs,sf,fs,ff_bcs_lowvdd,ss_bcs_lowvdd --at temp=-40 -j 2` gave
the no-start result at all seven corners. The released case stayed outside
the window to the end of the run and the row was not measured, while the
ramped case started after 0.05 to 7.73 us.

With the 7 us run a start by leakage more than 5 us after the release, as
at tt and sf at 27 C above, or a ramped start more than 4 us after the
ramp, as at the slow corners at -40 C, gives the no-start result instead.
The row fails at those points either way.

## After extraction

`signoff run signoff/opamp.toml` at commit 58f1cef judged every row of the
reference on the netlist that sign-off extracts from the composed layout,
with its wiring capacitance, at all seven corners and three temperatures and
over the mismatch rows' 30 samples. The block was clean in DRC, LVS with its
seven ports and device sizes, and extraction. The schematic column comes
from `signoff sim signoff/opamp.toml bias --schematic` and the same with
bias_start, on the same commit.

| Row | Limit | Schematic | After extraction | Point after extraction |
|---|---|---|---|---|
| beta_ref_current_cold | 2.74 to 8.85 uA | 3.067 uA | 3.067 uA | ss_wcs, -40 C |
| beta_ref_current_room | 3.64 to 8.95 uA | 4.067 uA | 4.067 uA | ss_wcs, 27 C |
| beta_ref_current_hot | 5.20 to 9.03 uA | 5.756 to 8.376 uA | 5.756 to 8.376 uA | ss_wcs and ff_bcs, 125 C |
| beta_ref_current_cold_mismatch | at least 2.74 uA | 2.727 uA, sample 6, 1 of 30 outside | 2.761 uA, sample 18 | ss_wcs, -40 C |
| beta_ref_current_hot_mismatch | at most 9.03 uA | 8.684 uA, sample 5 | 8.600 uA, sample 28 | ff_bcs, 125 C |
| beta_ref_vbn | at least 138 mV | 264.8 mV | 264.8 mV | ff_bcs_lowvdd, 125 C |
| beta_ref_startup_current | at most 0.5 uA | 0.264 uA | 0.264 uA | ff_bcs, -40 C |
| beta_ref_start | at most 2 us | 0.140 us | 0.166 us | ss_wcs, 125 C |
| beta_ref_cascode_change | -1 to 1 % | 0.902 % | 0.902 % | ff_bcs, -40 C |
| beta_ref_cascode_match | -3 to 3 % | 2.636 % | 2.636 % | ss_bcs_lowvdd, -40 C |

The operating-point rows come out the same to every printed digit, as they
should with capacitance only. The start takes 13 to 19 % longer, 0.130 to
0.166 us against 0.111 to 0.140 us, from the wiring capacitance.

On the extracted netlist, `signoff sim signoff/opamp.toml bias_start
--corner tt,ss_wcs,ff_bcs --at temp=-40,27,125 -j 2` printed the same
figures to every digit with the 7 us run on commit 9ecbd15 as with the
12 us run on commit 1929573.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.143 us | 0.145 us | 0.150 us |
| ss_wcs | 0.159 us | 0.161 us | 0.166 us |
| ff_bcs | 0.130 us | 0.132 us | 0.136 us |

The mismatch rows draw a different set of samples after extraction,
because the kit's mismatch follows the order of the devices in the netlist.
On the schematic one of the 30 cold samples falls under the window, 2.727
against 2.74 uA, where after extraction the least is 2.761 uA. Both agree
with the 2.9 sigma that the 300-sample run gave the cold end (Mismatch), so
about one sample in 500 falls outside. Sign-off judges the extracted
netlist, where the row holds, and signoff/pending lists the thin margin as
havic:block:beta_ref:cold_window_margin.

### Start-up removed

Sign-off plants startup_removed, composes the reference again without
XSTART and XPULL, extracts it and runs the bias_start bench. The extracted
netlist then holds 71 NMOS and 12 PMOS lines against 75 and 18, and none of
the six 10 um pull-chain devices. report.json gives the fault item as
caught by spec:beta_ref_start, with 11 of 21 runs giving no value. In each
of those the bench printed its no-start result, "the released case is
outside the window within 2 us of the end", and ngspice reported no error.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | no start | no start | 0.584 us |
| ss_wcs | no start | no start | 1.208 us |
| ff_bcs | no start | 2.802 us | 0.342 us |
| sf | no start | no start | 0.677 us |
| fs | no start | 6.951 us | 0.503 us |
| ff_bcs_lowvdd | no start | 3.082 us | 0.360 us |
| ss_bcs_lowvdd | no start | no start | 1.181 us |

The fault fails the row at every corner at -40 C and 27 C, by its no-start
result or by a start past the 2 us limit, and passes at every corner at
125 C, where leakage ends the zero-current state. That run lasted 12 us.
The 7 us run cannot measure the start of 6.951 us at fs, 27 C, and gives
the no-start result there instead. The op-amp's startup_removed_opamp ran
on its rebuilt schematic and was caught by spec:startup/schematic with 9 of
21 runs giving no start.

## Not covered

- The cold window holds over mismatch by the draw. One sample in 30 falls
  under 2.74 uA on the schematic, none after extraction.
- The extraction takes capacitance only, as sign-off's parasitics "c" do,
  so the wiring's resistance is not simulated.
- About 0.5 nA of the pull chain's current at ff_bcs, 125 C never reaches
  VSS_START, so istart_ua reads that much under the branch's current.
- Mismatch samples were run only at the two window ends, and the start row
  runs without mismatch.
- Over mismatch the match row fails in 25 of 300 samples at ff_bcs, 125 C
  and 116 of 300 at ss_wcs, -40 C, from the spread between the bench's two
  4-unit copies. No mismatch row holds it.
- Node OC keeps M7 37 mV above its saturation voltage at ff_bcs_lowvdd,
  125 C, short of the architecture's 50 mV.
- The op-amp's M7C is not built. Its unit of 2u / 0.75u, one for each M7
  unit, is what the bench's copy and the replica assume, and the re-sizing
  must keep it or derive VBC again.
- The TAIL and SINK copies draw about 10 uA at tt from whatever holds their
  drains. How miller_opamp uses them is left to its schematic work.
