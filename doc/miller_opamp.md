# Miller op-amp

## Design

`miller_opamp` is the two-stage Miller op-amp with a nulling resistor and
its beta-multiplier reference. The netlister reads the sizing engine's file
designs/miller_opamp.toml and writes netlists/miller_opamp.spice, which holds
the block `miller_core`, the reference `beta_ref` beside it, and every array
of both as its own subcircuit with one kit-device line a unit.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and every substrate tie |
| INP | input | non-inverting input. The specification's rows apply with INP driven from an ideal voltage source, as every bench drives it. Resistance in series with INP lowers the phase margin and the unity-gain frequency and raises the overshoot. |
| INN | input | inverting input |
| OUT | output | drives 2 pF |

| Array | Devices | Unit | Units | Pattern |
|---|---|---|---|---|
| miller_core_pair | M1 (INN), M2 (INP) | nmos 2u / 1.5u | 10 each | two rows of ABBA repeated, the second row swapped, in a ring of dummies |
| miller_core_load | M3 (diode), M4 | pmos 2u / 0.3u | 7 each | one row DBAABBAADBBAABBAD |
| miller_core_tail | M5 | nmos 2u / 3u | 8 | 2 rows of 4 |
| miller_core_drive | M6 | pmos 2u / 0.3u | 84 | 6 rows of 14, alternate rows flipped |
| miller_core_sink | M7 | nmos 2u / 3u | 48 | 6 rows of 8 |
| miller_core_cascode | M7C, gate on VBC | nmos 2u / 0.75u | 48 | 6 rows of 8 |
| miller_core_rz | Rz, from X to RC | rppd 1 x 2 um, series | 10 | one row between two dummies |
| miller_core_cc | Cc, top plate on OUT | cap_cmim 5 x 5 um | 12 | 4 columns |

The tail, drive, sink and cascode arrays take one dummy at each end of every
row and no dummy rows, and so does the load, whose centre dummy lets M3 and
M4 share one centroid with 7 units each. M5 and M7 are mirrored from the
reference's VBN, and M7C takes VBC. The
reference's two 4-unit copies, TAIL and SINK, serve its own bias bench, and
in the op-amp their drains sit on VSS so that they carry no current. The
sizes come from `make size` (Sizing of the Miller op-amp), except the Cc
count, which simulation decided (Least Cc below).

## Benches

Five decks run on the block. The first four hold the binding rows, which
sign-off judges. The operating-point deck holds no row and gives the
figures of the next two sections.

| Bench | Figures | Rows |
|---|---|---|
| loop | dc_gain_db, ugf_mhz, pm_deg | dc_gain, ugf, phase_margin and their mismatch rows |
| step | overshoot_pct, settle_ns | overshoot, overshoot_mismatch, settling (stretch) |
| supply | idd_ua | supply_current, supply_current_mismatch |
| startup | settle_us | startup, startup_mismatch |
| operating_point | node voltages, idd_ua, first_stage_db, second_stage_db | none |

## Operating point

At tt, 27 C the follower draws 81.7 uA, reference and start-up included,
and sits at the node voltages below. The branch currents are the sizing
engine's, from the reference's simulated bias (Sizing of the Miller op-amp,
Design). The voltages come from the operating-point bench in the run named
under Rows over corners.

| Node | tt, 27 C | ss_wcs, -40 C | ff_bcs, 125 C |
|---|---|---|---|
| VBN | 309.5 mV | 355.6 mV | 271.1 mV |
| VBC | 608.0 mV | 735.6 mV | 477.2 mV |
| TAIL | 324.0 mV | 255.2 mV | 404.1 mV |
| MIRROR | 816.0 mV | 626.6 mV | 1034 mV |
| X | 818.7 mV | 625.3 mV | 1041 mV |
| OC | 294.0 mV | 339.2 mV | 255.5 mV |
| OUT | 600.1 mV | 600.0 mV | 600.4 mV |
| supply current | 81.7 uA | 51.6 uA | 137.1 uA |

| Branch | Current at tt, 27 C |
|---|---|
| reference with its VBC branch and start-up | 12.5 uA |
| tail, M5 | 9.9 uA |
| output stage, M6, M7 and M7C | 59.2 uA |

X sits within 8 mV of the mirror node at every point, so M3 and M4 see
nearly the same VDS and the systematic offset stays small. OUT follows vcm
within 0.5 mV at all 21 points.

## Gain budget

The operating-point bench injects 1 V between OUT and INN at 1 Hz with INP
held, and reads the first stage as X over INN and the second as OUT over
X. The sum is the loop bench's DC gain within 0.01 dB at tt.

| Point | First stage | Second stage | Sum |
|---|---|---|---|
| tt, 27 C | 27.25 dB | 40.67 dB | 67.92 dB |
| ss_wcs, 125 C | 24.55 dB | 39.05 dB | 63.60 dB |
| ff_bcs, -40 C | 29.53 dB | 41.73 dB | 71.26 dB |
| ff_bcs_lowvdd, 125 C | 24.19 dB | 38.59 dB | 62.78 dB |
| ss_bcs_lowvdd, 125 C | 24.47 dB | 38.42 dB | 62.89 dB |

Over the 21 points the first stage spans 24.2 to 29.5 dB and the second
38.4 to 41.7 dB. The gain is least at the hot points at 1.08 V, where M2
keeps the least VDS and the NMOS output resistance is lowest. The cascode holds
the second stage near 39 dB there (DR-11).

## Rows over corners

`signoff sim signoff/opamp.toml loop step supply startup operating_point
--schematic --samples 10 -j 4` ran every binding row at the seven corners
and -40, 27 and 125 C, and every mismatch row with its 10 fixed-seed
samples at ss_wcs and ff_bcs, -40 and 125 C, on netlists/miller_opamp.spice
with 12 units of Cc. The operating-point figures come from the same command
for that bench alone with `--samples 0` at all seven corners. Every row is
met on the schematic.

| Row | Limit | Worst at 21 points | Point | Worst over mismatch | Point and sample |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 62.78 dB | ff_bcs_lowvdd, 125 C | 63.56 dB | ss_wcs, 125 C, 1 |
| ugf | at least 20 MHz | 25.25 MHz | ss_wcs, -40 C | 23.93 MHz | ss_wcs, -40 C, 9 |
| phase_margin | at least 60 deg | 63.78 deg | ff_bcs_lowvdd, -40 C | 63.79 deg | ff_bcs, -40 C, 3 |
| overshoot | at most 15 % | 7.77 % | ff_bcs_lowvdd, -40 C | 8.04 % | ff_bcs, -40 C, 5 |
| supply_current | at most 150 uA | 137.08 uA | ff_bcs, 125 C | 138.12 uA | ff_bcs, 125 C, 7 |
| startup | at most 10 us | 0.037 us | ss_bcs_lowvdd, 125 C | 0.053 us | ff_bcs, 125 C, 5 |
| settling (stretch) | at most 100 ns | 27.2 ns | ss_wcs, -40 C | | |

The unity-gain frequency runs from 25.3 to 42.8 MHz over the 21 points and
the supply current from 51.6 to 137.1 uA. The longer start is the release
from the zero-current state at every point. The power-up ramp settles
before the ramp ends, except at ss_wcs and ss_bcs_lowvdd, 27 C.

## Margins

Before layout we ran the supply, loop, step and startup benches with 100
fixed-seed mismatch samples at each row's worst point, with `signoff sim ...
--samples 100 --corner CORNER --at temp=T`. The table gives the mean,
standard deviation and worst of the 100 samples from each run's
spec/values.csv, and the margin to the limit in standard deviations from
the mean.

| Row | Point | Mean | Sigma | Worst sample | Limit | Margin of the mean |
|---|---|---|---|---|---|---|
| supply_current | ff_bcs, 125 C | 136.34 uA | 2.25 uA | 140.89 uA | at most 150 uA | 6.1 sigma |
| dc_gain | ff_bcs_lowvdd, 125 C | 62.79 dB | 0.05 dB | 62.67 dB | at least 60 dB | 53 sigma |
| ugf | ss_wcs, -40 C | 25.07 MHz | 0.94 MHz | 22.67 MHz | at least 20 MHz | 5.4 sigma |
| phase_margin | ff_bcs_lowvdd, -40 C | 63.84 deg | 0.60 deg | 62.24 deg | at least 60 deg | 6.5 sigma |
| overshoot | ff_bcs_lowvdd, -40 C | 7.74 % | 0.85 % | 10.05 % | at most 15 % | 8.6 sigma |
| startup | ss_bcs_lowvdd, 125 C | 0.037 us | 0.006 us | 0.092 us | at most 10 us | over 1000 sigma |

The loop bench's run at ff_bcs_lowvdd took both -40 and 125 C, and its
unity-gain frequency and phase margin at the other temperature stay further
from their limits.

The phase margin and the unity-gain frequency keep the least margin, and
both are set by Cc and the tail. The supply row keeps 9.1 uA over its worst
sample. The engine's allowance of 3 sigma of the reference's spread put
143.9 uA there (Sizing of the Miller op-amp), which this run shows to be
on the safe side. The start takes under 0.1 us in every sample, a hundredth
of its row.

## Least Cc

The engine's search proposed 15 units of Cc. With the proposal's other
sizes the model keeps its 65 degree target down to 13 units, and only its
rule that the nulling zero lie twice the closed-loop real part away fails
below 15 units (1.92 at 14). Simulation decides the count.
`make least-cc CC_UNITS=N` writes the block with N units in a copy of the
project and runs the loop and step benches at all 21 points, and with
`SAMPLES`, `CORNERS` and `TEMPS` it adds mismatch samples. The scan from 14 to 10 units ran on the
design file of commit 1b4a287, whose devices other than Cc are those of the
committed design. The runs at 11 and 10 units were repeated on the
committed design with the same figures.

| Cc units | Least phase margin | Largest overshoot | Verdict |
|---|---|---|---|
| 15 | 72.78 deg | 0.54 % | met |
| 14 | 70.01 deg | 2.63 % | met |
| 13 | 67.01 deg | 5.05 % | met |
| 12 | 63.78 deg | 7.77 % | met, and 62.24 deg in 200 samples at ff_bcs_lowvdd and ff_bcs, -40 C |
| 11 | 60.29 deg | 10.85 % | met at 21 points, missed in 27 of 100 samples at ff_bcs_lowvdd, -40 C, least 58.97 deg |
| 10 | 56.54 deg | 14.28 % | missed at 9 of the 21 points |
| 6 (cc_half) | 38.23 deg | 33.29 % | missed at every point |

From 15 to 10 units every least phase margin and largest overshoot lies at
ff_bcs_lowvdd, -40 C. At 6 units they lie at ff_bcs, -40 C and ff_bcs,
27 C. We take 12 units. At 11 the block meets every row at the 21 points
and the 10 fixed-seed samples of the mismatch rows, but the phase margin at
its worst point falls under 60 degrees in 27 of 100 samples, so the row
does not hold over mismatch there. The record of the proof is the run
`make least-cc CC_UNITS=11 SAMPLES=100 CORNERS=ff_bcs_lowvdd TEMPS=-40`.
Extraction adds capacitance to X and OUT, and the proof is run again on
the extracted block.

The targets file carries the decided count as `cc_units`, and the design
file keeps the proposal as `proposed_units`. At 12 units the model gives
62.6 degrees at ff_bcs_lowvdd, -40 C against the bench's 63.8, and the
nulling zero lies 1.65 times the closed-loop real part away at tt. Both
are written under `[misses]` of the design file.

## Layout

`make layouts` tiles the core's eight arrays from their design files, which
`havic core-arrays` writes from designs/miller_opamp.toml, and the composer
places them with beta_ref as one instance, XREF, from
designs/floorplans/miller_opamp.toml. The figures of this section and the
next come from the build of commit 73bfb63 and from `signoff run
signoff/opamp.toml --only drc,lvs,pex,spec` on it, which passed drc, lvs and
pex on all 44 cells, miller_opamp among them.

![miller_opamp layout](miller_opamp_layout.png)

The picture is drawn by `make pictures` (havic/blocks/picture.py) from
build/gds/miller_opamp.gds, with row 0 at the bottom.

| Row | Instances, left to right | Height |
|---|---|---|
| 0 | XREF | 71.57 um |
| 1 | XPAIR, XSINK | 32.63 um |
| 2 | XLOAD, XRZ, XTAIL | 12.31 um |
| 3 | XDRIVE, XCC, XCASCODE | 35.75 um |

The pair sits at the left under the load and the drive, so that X's tracks
stay short, 4.6 um in channel 2 and 7.8 um in channel 3, joined by a Metal5
bridge over Rz's left end. Cc sits over Rz. Each of the five channels carries a VSS and a VDD strap, and
every ring reaches its rail's strap in the channels below and above it.

| Channel | Tracks, bottom up |
|---|---|
| 0, below XREF | straps only |
| 1 | VBC, VBN, VSS, INN, INP |
| 2 | OC, X, MIRROR, TAIL, VSS, VBN |
| 3 | RC, X, OC, VSS, VBC |
| 4, above row 3 | OUT |

INP and INN rise from the pair's trunks into neighbouring tracks of channel
1, where their pins lie, and OUT's pin lies in channel 4. X and OUT never
share a channel. VBN and VBC leave the reference on Metal5 risers into
channel 1 and reach channels 2 and 3 on Metal5 bridges, and a VSS track
parts them from every signal track in the channels. Cc's bottom plate drops
from its Metal5 tab to RC's track in channel 3, where Rz's head joins it,
and its top plate reaches OUT in channel 4 through a TopVia1 on its
TopMetal1 tab. The reference's VSS_START, TAIL and SINK tracks are joined to
its VSS side strap on Metal4.

### Area

The areas are sign-off's CELL.area_um2 figures, each the cell's bounding box.

| Cell | Outline | Area |
|---|---|---|
| miller_core_pair | 36.70 x 26.11 um | 958.2 um2 |
| miller_core_load | 28.80 x 8.19 um | 235.8 um2 |
| miller_core_tail | 28.54 x 12.31 um | 351.3 um2 |
| miller_core_drive | 27.40 x 29.95 um | 820.5 um2 |
| miller_core_sink | 44.94 x 32.63 um | 1,466.4 um2 |
| miller_core_cascode | 22.96 x 35.75 um | 820.8 um2 |
| miller_core_rz | 25.76 x 5.58 um | 143.7 um2 |
| miller_core_cc | 30.62 x 20.20 um | 618.5 um2 |
| beta_ref | 82.69 x 71.57 um | 5,918.1 um2 |
| miller_opamp | 87.94 x 168.58 um | 14,824.1 um2 |

The core's arrays take 5,415 um2 and the reference's 3,275 um2 (Bias
reference note, Layout), together under the plan's 9,000 um2. The outline
meets the 15,000 um2 area row but not the plan's budget of 12,000 um2,
because the reference's own channels and straps take 2,644 um2 and the
op-amp's channels, straps and gaps 3,491 um2. The budget stays open in
signoff/pending.

### Wiring inside the arrays

The tiler keeps X and OUT, and OC and OUT, off neighbouring tracks and
trunks, and flips alternate rows of the drive array, so that two rows share
one X track (DR-17). Each figure below is the sum of the C elements on a
net in `signoff extract signoff/opamp.toml CELL`, added up by hand, before
at commit 1a4b590 and after at commit ad147fa. The load and the pair did
not change.

| Array | Figure | Before | After |
|---|---|---|---|
| miller_core_drive | X | 66.92 fF | 44.93 fF |
| | OUT | 76.00 fF | 76.35 fF |
| | X to OUT | 10.04 fF | 4.21 fF |
| | X to VDD | 56.79 fF | 40.17 fF |
| miller_core_cascode | OC | 77.99 fF | 79.24 fF |
| | OUT | 49.83 fF | 49.82 fF |
| | OC to OUT | 33.36 fF | 12.50 fF |
| | OC to VSS | 36.41 fF | 58.78 fF |
| miller_core_load | X | 14.09 fF | 14.09 fF |
| | MIRROR | 17.83 fF | 17.83 fF |
| miller_core_pair | X | 31.31 fF | 31.31 fF |
| | MIRROR | 18.74 fF | 18.74 fF |

The coupling that OC lost to OUT went mostly to VSS, so OC's total stayed.
Sharing the X tracks took the drive array from 33.07 to 29.95 um in height.

In the whole block, `signoff extract signoff/opamp.toml miller_opamp` at
commit 73bfb63 puts 106.9 fF on X (51.8 fF of it to VDD and 4.2 fF to OUT),
42.6 fF on the mirror node, 160.4 fF on OC (12.4 fF of it to OUT) and
149.4 fF on OUT, summed the same way.

## After extraction

Sign-off runs every binding and mismatch row on the extracted op-amp. The
mismatch samples follow the netlist's device order, so the extracted
netlist's samples are not the schematic's.

| Row | Limit | Schematic | Extracted | Extracted point |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 62.78 dB | 62.79 dB | ff_bcs_lowvdd, 125 C |
| ugf | at least 20 MHz | 25.25 MHz | 25.27 MHz | ss_wcs, -40 C |
| phase_margin | at least 60 deg | 63.78 deg | 59.18 deg, missed at 4 of 21 points | ff_bcs_lowvdd, -40 C |
| overshoot | at most 15 % | 7.77 % | 10.09 % | ff_bcs_lowvdd, -40 C |
| supply_current | at most 150 uA | 137.08 uA | 137.08 uA | ff_bcs, 125 C |
| startup | at most 10 us | 0.037 us | 0.043 us | ss_bcs_lowvdd, 125 C |
| area | at most 15,000 um2 | | 14,824 um2 | |
| dc_gain_mismatch | at least 60 dB | 63.56 dB | 63.50 dB | ss_wcs, 125 C, sample 6 |
| ugf_mismatch | at least 20 MHz | 23.93 MHz | 24.31 MHz | ss_wcs, -40 C, sample 9 |
| phase_margin_mismatch | at least 60 deg | 63.79 deg | 57.80 deg, missed in 7 of 40 | ff_bcs, -40 C, sample 10 |
| overshoot_mismatch | at most 15 % | 8.04 % | 11.89 % | ff_bcs, -40 C, sample 10 |
| supply_current_mismatch | at most 150 uA | 138.12 uA | 141.16 uA | ff_bcs, 125 C, sample 8 |
| startup_mismatch | at most 10 us | 0.053 us | 0.041 us | ss_wcs, 125 C, sample 8 |

Both phase-margin rows miss after extraction and stand in signoff/pending
with these figures. The wiring loads X, the mirror node, OC and OUT as DR-17
foresaw, and the next step sizes the core again with the extracted
capacitances. The startup bench sets VBP as xlive.xref.vbp, which sign-off
resolves to the net xref_vbp of the extracted op-amp, since the reference
labels VBP in its top cell.

## Faults

Three faults judge the op-amp's rows. Each rebuilds every block that the
patched file reaches, and sign-off extracts the op-amp's layout under the
fault and runs the named row on it. A fourth, guard_ring_deleted_opamp,
takes the rings off every diff_pair, and the composer refuses the op-amp
with "instance XPAIR: miller_core_pair has no labelled VSS ring", since the
pair's ring is its only way to VSS. The figures below come from each fault's
report.json in `signoff run signoff/opamp.toml --only faults` on commit
507ebcb, the build of each from its own build line in signoff/opamp.toml.
Both CI runs of commit 80282c3 (Runs) gave the same three results.

| Fault | Patch | Build | Row | Result under the fault |
|---|---|---|---|---|
| rz_short | a Metal2 bar across XRZ's two heads, drawn by the composer | `make block-layouts` | phase_margin | 43.48 deg at ff_bcs, -40 C, all 21 points under 60 deg, from 43.48 to 52.50 |
| cc_half | 6 units of Cc in the design file in place of 12 | `make core-layouts` | overshoot | 37.18 % at ff_bcs, 27 C, all 21 points over 15 %, from 25.19 to 37.18 % |
| startup_removed_opamp | the reference without XSTART and XPULL | `make block-layouts block-netlists` | startup | no start in 10 of the 21 runs |

Sign-off counted cc_half as caught by the row's own figure and
startup_removed_opamp by the bench's no-start result. At tt, -40 C the deck
printed "the released case ends with VBN or the supply current away from
the live value" and no settle_us, with no ngspice error before it.
Sign-off left rz_short open, because the phase-margin row misses without
the fault too, at 59.18 deg, so the row can catch nothing yet. The fault's
figure lies 15.7 degrees under the clean layout's, and the fault stands in
signoff/pending until the core's next sizing meets the row.

cc_half now tiles miller_core_cc again with 6 units, so the halved Cc is in
the extracted layout and not only in the schematic. `make least-cc
CC_UNITS=6` on the schematic gave 22.1 to 33.3 % of overshoot at the 21
points. Under startup_removed_opamp the op-amp's extracted netlist holds 376
MOS devices against 386 without the fault. The ten missing are the six
PMOS of the pull-up chain and the four NMOS of XSTART, and no net KICK is
left (DR-20).

## Crossings

The specification's ranges allow crossings beside its seven corners. We ran
each once on the schematic with the loop, step, supply and startup benches
at -40, 27 and 125 C, without mismatch. Slow devices at 1.32 V and sf and fs
at either supply come from the seven corners with `--at vdd`, and fast
devices with wcs passives from signoff/crossings.toml, a configuration for
this run only that adds the corners ff_wcs at 1.32 V and ff_wcs_lowvdd at
1.08 V. Every row is met at all 24 points.

| Crossing | Least DC gain | Least unity-gain frequency | Least phase margin | Largest overshoot | Largest supply current |
|---|---|---|---|---|---|
| ss_wcs at 1.32 V | 67.18 dB | 28.31 MHz | 75.16 deg | 0.17 % | 102.5 uA |
| ss_bcs_lowvdd at 1.32 V | 66.50 dB | 37.47 MHz | 66.50 deg | 5.06 % | 129.9 uA |
| sf and fs at 1.08 and 1.32 V | 63.13 dB | 30.69 MHz | 69.33 deg | 3.41 % | 118.0 uA |
| ff_wcs at 1.08 and 1.32 V | 63.43 dB | 28.92 MHz | 72.49 deg | 1.27 % | 108.9 uA |

The start takes at most 0.035 us at any of them. None of these points is
worse than the seven corners for any row, so no crossing is added as a
corner.

## Runs

Every run below used 12 units of Cc unless its row says otherwise, with
signoff's fixed seeds. The first eight ran on netlists/miller_opamp.spice,
the schematic, and the others on the layout. Both CI runs ended with
SIGNOFF OPEN, the two phase-margin rows and rz_short open, and exit 0.

| Run | Command | Wall time |
|---|---|---|
| rows | `signoff sim signoff/opamp.toml loop step supply startup operating_point --schematic --samples 10 -j 4` | not timed |
| operating point | `signoff sim signoff/opamp.toml operating_point --schematic --samples 0 --corner` with the seven corners `--at temp=-40,27,125 -j 2` | not timed |
| supply margin | `signoff sim signoff/opamp.toml supply --schematic --samples 100 --corner ff_bcs --at temp=125 -j 4` | not timed |
| loop margins | the same for loop at ff_bcs_lowvdd, -40 and 125 C, and at ss_wcs, -40 C | not timed |
| step margin | the same for step at ff_bcs_lowvdd, -40 C | not timed |
| startup margin | the same for startup at ss_bcs_lowvdd, 125 C, `-j 2` | not timed |
| least Cc | `make least-cc` with CC_UNITS from 14 to 10 and 6, and 11 with 100 samples | not timed |
| crossings | `signoff sim CONFIG loop step supply startup --schematic --samples 0` with `--at vdd` on signoff/opamp.toml and with the two ff_wcs corners on signoff/crossings.toml | not timed |
| layout | `make layouts`, then `signoff run signoff/opamp.toml --only drc,lvs,pex,spec` on commit 73bfb63, on six cores | spec rows 384 s |
| array extraction | `signoff extract signoff/opamp.toml CELL` for each core array at commits 1a4b590 and ad147fa | not timed |
| block extraction | `signoff extract signoff/opamp.toml miller_opamp` on commit 73bfb63 | not timed |
| faults | `signoff run signoff/opamp.toml --only faults` on commit 507ebcb, on six cores | 2,486 s, most of it the clean spec rows that this run needs at one job |
| CI, two cores | `.ci/run` on a clean clone of commit 80282c3 with an empty HOME, under `taskset -c 0,1` | 2,698 s: tests 365 s, crosscheck 45 s, layouts 9 s, check-layout 84 s, rules 9 s, antenna 72 s and `signoff run` 2,092 s, of which spec rows 1,170 s and faults 921 s |
| CI, eight cores | the same without taskset | 1,215 s: tests 256 s, crosscheck 53 s, layouts 8 s, check-layout 103 s, rules 12 s, antenna 75 s and `signoff run` 680 s, of which spec rows 361 s and faults 318 s |

## Not run

- The margins with 100 samples, the least-Cc proof and the crossings ran on
  the schematic only, and wait for the core's next sizing before they run
  on the extracted block.
- The crossings ran once, without mismatch.
- The mismatch samples at 11 units ran for the loop and step benches at
  ff_bcs_lowvdd, -40 C only.
- The shapes that carry the X to OUT and OC to OUT coupling left in the
  drive and cascode arrays are not traced.
