# HAVIC

HAVIC (Hierarchical Analog Verified IP Cells) is a Python library for analog
blocks on IHP SG13G2. Its array compiler describes each matched structure once,
as a tile pattern, and from that one pattern the tiler draws the layout with the
kit's SG13_dev PCells and the netlister writes the matching SPICE. Its sizing
engine turns the pole-splitting arithmetic of a two-stage Miller op-amp into
device sizes, and is compared with ngspice. Block files join the cells into
one netlist, as for the beta-multiplier reference, and the netlister reads the
sizing engine's file as the op-amp block miller_opamp, which meets every
binding row of the specification on its schematic at every corner and over
mismatch (design note Miller op-amp). The layout composer places a block's
built arrays from a floorplan and joins them. beta_ref is laid out whole and
signed off after extraction, and so is miller_opamp, which places beta_ref as
one instance. After extraction the op-amp misses its phase-margin rows by
under 3 degrees, which the next sizing with the extracted capacitances takes
up (signoff/pending).

## What is built

| Part | State |
|---|---|
| tile patterns | interdigitated rows, common-centroid grids (ABBA over BAAB), mirror rows with the reference in the centre, a square with one device in the centre, dummy rings, a dummy at each end of every row, centroids |
| netlister | one kit-device line per unit, dummies tied to their rail, a block's netlist from its block file, and the op-amp's from the sizing engine's file |
| tiler | SG13_dev nmos and pmos PCells, gate contacts, Metal1 stubs, Metal2 row tracks, Metal3 trunks, pin labels |
| guard rings | closed ptap ring on VSS around NMOS arrays, n-well with a closed ntap ring on VDD around PMOS arrays |
| diff_pair | a common-centroid MOS array of two devices on one source net, inside a ring of dummies |
| current_mirror | a MOS array of devices on one gate and one source net with a diode-connected reference, which the mirror generator puts in the centre of each row |
| cmim_array | cap_cmim units on a grid, each plate strapped to its neighbours and to one port |
| rppd_array | rppd units in a row between two dummies, strapped in series or in parallel, inside a ptap ring |
| layout checks | centroid order and guard rings on the kit's extraction of every built MOS cell and every laid-out block, `make check-layout` |
| rule measurements | LU.b and the spacing beside wide metal on every built cell and every laid-out block, `make rules` |
| antenna rules | the kit's antenna deck on every signed-off cell with a layout, `make antenna` |
| device tables | gm/Id tables of sg13_lv_nmos and sg13_lv_pmos at five corners and three temperatures for the sizing engine, with their loader, `make tables` |
| sizing engine | the op-amp's core sized from the tables, with the Cc count that simulation decided, written to designs/miller_opamp.toml, `make size` |
| comparison with ngspice | the engine's p2, nulling zero, mirror pole, DC gain, phase margin, overshoot and both slew edges against simulation at tt and the model's worst points, `make crosscheck`, and the loop and step benches at all 21 points, `make crosscheck-corners` |
| bias scales | the TAIL copy's and the cascoded copy's currents from the bias bench at every corner and temperature, as M5's and M7's scales against tt, 27 C, written to havic/sizing/bias_scales.toml, `make scales` |
| beta_ref | the beta-multiplier reference with its start-up branch, the op-amp's NMOS bias diode and the cascode bias VBC from a replica of M7C, a block of seven arrays, laid out whole by the composer, clean in sign-off's DRC, LVS and extraction, and met after extraction at every corner and temperature and over its mismatch rows (design note Bias reference) |
| miller_opamp | the op-amp as a block, its core's eight arrays built from designs/miller_opamp.toml with beta_ref beside them, met on its schematic at every corner and over mismatch, laid out whole from designs/floorplans/miller_opamp.toml with beta_ref as one instance, clean in sign-off's DRC, LVS and extraction, and met after extraction on every row but the two phase-margin rows (design note Miller op-amp) |
| layout composer | a block's arrays, cmim arrays and laid-out blocks placed as instances from its floorplan, supply straps in every channel and along the outline, each net's trunks joined on Metal4, VSS tracks beside shielded nets, pins and net labels, `havic compose` |
| faults | centroid_broken, guard_ring_deleted, startup_removed and cc_half, and on the op-amp's layout guard_ring_deleted_opamp, startup_removed_opamp and rz_short, planted by sign-off, rz_short still open while the phase-margin row misses |
| benches | loop, step, supply, startup and operating-point testbenches of the op-amp, bias and start-up testbenches of the reference, and the ngspice runner that runs them at a corner, tested on written waveforms and stand-ins |
| cells | forty-two in signoff/opamp.toml, the fifteen MOS arrays (two sizes of each kind, a sweep of unit sizes and two rows with a dummy at each end), two diff pairs, four current mirrors, three cmim arrays, three rppd arrays, the seven arrays of the reference beta_ref and the eight of the op-amp's core, and the blocks beta_ref and miller_opamp laid out whole |

Everything that is not built or not met yet is a row in signoff/pending, one
row for each item. The stretch rows of the specification gate nothing, so
sign-off takes no pending row under their own names and prints them as not
measured until their benches exist. Each of them is listed as a
`havic:stretch:` row instead.

## Tools

We need these on PATH, with the kit ihp-sg13g2 under `$PDK_ROOT`:

- `signoff`, the machine's sign-off command, which runs the kit's DRC, Magic
  and netgen LVS, extraction and the benches. Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in signoff/pending. Its LVS, Magic's extraction matched by
  netgen, is the one that signs a layout off. The kit's KLayout LVS script
  runs only as the extraction that our own layout checks read, and its own
  comparison is not read.
- KLayout, which runs the tiler as `klayout -zz -r`.
- Python 3.11 or later and GNU make.

## Use

Build every layout and netlist and run the whole sign-off:

    make signoff

Run the tests, one at a time on each core (`TEST_JOBS` sets another
count), each ngspice run on one thread:

    make test

Run our own layout checks and rule measurements on every built cell and
every laid-out block, and the kit's antenna deck on every signed-off cell
with a layout:

    make check-layout
    make rules
    make antenna

Compose the laid-out blocks again from arrays already built, as a fault
that patches a block file does, and draw each laid-out block into
doc/BLOCK_layout.png for its design note:

    make block-layouts
    make pictures

Tile the core's arrays again from designs/miller_opamp.toml and compose and
netlist the blocks, as a fault that patches the sized file does:

    make core-layouts

Build the device tables of the sizing engine into build/tables, size the
op-amp anew into designs/miller_opamp.toml, and compare the engine with
ngspice:

    make tables
    make size
    make crosscheck

Print the window of the reference current that the sized op-amp allows at
each temperature:

    make window

Write the bias scales of M5 and M7 at every corner and temperature from the
bias bench into havic/sizing/bias_scales.toml:

    make scales

Run the block with one cap_cmim unit fewer than the design file's through
the loop and step benches at every corner and temperature, outside CI, in a
copy of the project under build/least_cc. `CC_UNITS` sets another count,
and `SAMPLES`, `CORNERS` and `TEMPS` add mismatch samples at chosen points:

    make least-cc
    make least-cc CC_UNITS=11 SAMPLES=100 CORNERS=ff_bcs_lowvdd TEMPS=-40

These commands set up `.venv` with the Python packages the project imports on
first use. `make` alone builds the layouts into build/gds and the netlists into
build/netlist, the blocks' netlists among them. `make netlists` copies the
built netlists over the committed schematics in netlists/, which sign-off
compares with a fresh build. `make block-netlists` writes the blocks' netlists
straight into netlists/ and needs no klayout.

## Source tree

The package is grouped by stage of the flow. A stage imports only from the
stages before it and from the two shared modules, and
tests/test_stages.py holds it to that.

| Path | Stage |
|---|---|
| havic/compiler/ | tile patterns, design files, netlister, tilers, guard rings, `havic build` and the script that klayout runs |
| havic/blocks/ | block files, the block netlister, the op-amp core's description, `havic netlist`, the layout composer, `havic compose`, and the pictures of laid-out blocks, `havic picture` |
| havic/checks/ | the kit extraction, the centroid and guard-ring checks and `havic check-layout` |
| havic/rules/ | the LU.b and wide-metal measurements, `havic rules`, and the kit's antenna deck, `havic antenna` |
| havic/sizing/ | the device tables, the small-signal model, the sizing engine, the ngspice runner and the comparison with simulation |
| benches/ | the loop, step, supply, startup, bias and bias_start testbenches, plain ngspice decks that sign-off also runs |
| havic/cli.py | the `havic` command, which parses arguments and calls the stages |
| havic/paths.py, havic/errors.py | build paths and the error type, shared by every stage |

Every klayout run that loads the kit, the tiler's and the kit extraction's,
gets a temporary folder of its own inside its run folder. The kit's PCell
library writes each preprocessed module to a fixed name in the temporary
folder and deletes it after import, so runs that share one folder can lose
the library.

## Design files

Each cell has a TOML file in designs/, and the cell takes the file's name.

```toml
kit = "ihp-sg13g2"
primitive = "mos_array"
device = "sg13_lv_nmos"
w = "2u"
l = "2u"
ng = 1
pattern = {generator = "interdigitated", devices = ["A", "B"], units = 2, dummy_ring = 1}

[nets]
A = {d = "DA", g = "G", s = "VSS"}
B = {d = "DB", g = "G", s = "VSS"}
```

`w` is the unit's total width over its `ng` fingers. In place of a generator,
`pattern_file` names a text file with one character a unit, top row first,
where `D` is a dummy and `#` starts a comment line.

`primitive` is mos_array, diff_pair or current_mirror. The last two are MOS
arrays that the loader checks further. A diff_pair needs exactly two devices
on one source net and a dummy on every edge unit. A current_mirror needs all
its devices on one gate net and one source net, a dummy at both ends of every
row, and a diode-connected reference, which is the first device in the
generator's `devices` list, or the alphabetically first label of a
pattern_file. The loader does not compare centroids. They are left to our
layout check of centroid order, so that a broken generator builds and must
fail that check.

A cell's ports come in a fixed order. We take the devices in alphabetical
order and each device's drain, gate and source, keep each net the first time
it appears, and put the rail last. The rail is VSS for sg13_lv_nmos and VDD for
sg13_lv_pmos, and it carries the bulk, the dummies and the guard ring.

| Generator | Arguments | Result for A and B, two units |
|---|---|---|
| interdigitated | devices, units, rows | ABAB |
| common_centroid | devices, units (even) | ABBA over BAAB |
| mirror | devices, units (a list, the reference first), rows | BAAB, and CCCBCCACCBCCC for A, B and C with 1, 2 and 10 units |
| centre | devices (exactly two), side (odd, at least 3) | BBB over BAB over BBB for side 3 |

The mirror generator gives every row the same arrangement, so each count must
divide by `rows`. The reference's units take the centre of the row, and the
other devices follow in mirrored pairs outward, spread in proportion to their
pair counts. Only the reference may have an odd count a row, since the row
could not be symmetric otherwise.

The centre generator puts the first device in the centre unit of a square
and the second in every other unit, as for the reference's unit device and
its K = 8 partner in beta_ref_pair.

Two options of the pattern table add dummies around what the generator
gives, and a pattern takes one of them at most.

| Option | Adds |
|---|---|
| dummy_ring = N | N rings of dummies around the whole grid |
| dummy_ends = N | N dummies at each end of every row, and no dummy rows |

A ring of dummies around a few units is mostly ring, so we keep it for the
matched arrays of more than one row, such as beta_ref_pair. The single-row
mirrors and the arrays whose devices have no matching role take
`dummy_ends = 1`, which still gives every unit a neighbour on both sides
in its row. A value that is not a whole number, or both options together,
is refused.

### Passive arrays

A cmim_array or rppd_array file gives the unit's size, the unit count and the
two nets.

```toml
kit = "ihp-sg13g2"
primitive = "rppd_array"
device = "rppd"
w = "1u"
l = "8u"
units = 2
strap = "series"
nets = {a = "X", b = "Z"}
```

A cmim_array takes `device = "cap_cmim"`, `nets = {top = ..., bottom = ...}`
and an optional `columns`, which defaults to the smallest square grid that
holds the units. The units fill the grid row by row from the bottom left, so
the top row may be short, and the count can take any whole value. This is how
the sizing engine will set Cc. The netlister writes one cap_cmim line a unit
with the top plate first.

An rppd_array takes `device = "rppd"` and `strap = "series"` or `"parallel"`.
Its pattern is one row, a dummy, the units and a dummy. In series, the chain
climbs the first unit and drops through the next, with the junctions named
J1, J2 and so on, so `a` starts on the bottom contact of the first unit and
`b` ends on the bottom contact for an even count and on the top one for an odd
count. In parallel every unit runs from `a` at the bottom to `b` at the top.
The rail is VSS, which carries each unit's bulk, both dummies with their ends
shorted, and the ptap ring. `b` may be VSS itself, as for the reference's Rs.

### Block files

A block file in designs/ joins cells into one block, as a netlist and, with
a floorplan, as a layout (Layout of a block). Each instance names a cell, whose design file sits beside the block
file, and maps every port of the cell to a net of the block.

```toml
kit = "ihp-sg13g2"
block = "beta_ref"
ports = ["VDD", "VSS", "VSS_START", "VBN", "VBC", "TAIL", "SINK"]

[instances.XRS]
cell = "beta_ref_rs"
nets = {RS = "RS", VSS = "VSS"}
```

`havic netlist BLOCK.toml --out FOLDER` writes FOLDER/BLOCK.spice without
klayout. The file holds each cell's .subckt once, in the order the instances
first use it, and then the block's .subckt with its ports in the order of
`ports` and one X line an instance in file order. Each X line lists the
instance's nets in the cell's port order. The block takes the file's name,
and its cells must all be in the block's kit.

The loader refuses a cell port left unmapped, a mapped name that is no port
of the cell, and two nets or instance names that differ only in case, which
SPICE takes as one. A block net on a single instance port is refused as a
likely typo, unless that port joins two or more devices inside its MOS
array. The series nodes P1 to P3 of beta_ref_pull are such ports, and
beta_ref leaves them unconnected.

A block port that no instance reaches is kept as an open pin, so that a
block with a branch left out, as under the fault startup_removed, keeps the
pins of the whole block and its benches still fit it. The netlister writes
a comment line `* PORT is an open pin` under the block's .subckt line and
names each open pin when it writes the block. A misspelt port is therefore
not refused but shows up as an open pin.

The reference's ports, in the order of its block file:

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and every substrate tie |
| VSS_START | supply | ground of the start-up branch's two NMOS sources alone, so that its current can be measured |
| VBN | output | gate voltage of the diode MB, for the op-amp's NMOS sinks |
| VBC | output | gate voltage of the op-amp's output-stage cascode M7C |
| TAIL | output | drain of a 4-unit copy of MB, standing for the op-amp's tail sink |
| SINK | output | drain of a 4-unit copy of MB, standing for the op-amp's output-stage sink |

The netlister reads the sizing engine's file designs/miller_opamp.toml as the
block miller_opamp. A file with a `devices` table is taken as a sized file
rather than a block file. The block holds two instances. XCORE is the block
miller_core, which the netlister builds from the file's devices and passives
with one array each:

- miller_core_pair, a diff_pair of M1 and M2 in two rows of repeated ABBA,
  the lower row with A and B swapped. Every column holds one unit of each
  device, so the centroids coincide for any even count, and an odd count is
  refused.
- miller_core_load, M3 and M4 interdigitated in one ABAB row.
- miller_core_tail, miller_core_drive, miller_core_sink and
  miller_core_cascode, which hold M5, M6, M7 and M7C. Each takes the most
  rows that divide its unit count evenly without passing the count's square
  root.
- miller_core_rz, Rz as an rppd_array in series from X to RC.
- miller_core_cc, Cc as a cmim_array with its top plate on OUT and its
  bottom plate on RC.

Every MOS array has one gate a unit and a ring of dummies. XREF is beta_ref,
read from beta_ref.toml beside the sized file. Its TAIL and SINK copies serve
the reference's own bias bench, so in the op-amp their drains sit on VSS and
carry no current. Its VSS_START joins VSS there too. The netlist holds the primitives once, then miller_core,
beta_ref and miller_opamp.

The loader refuses a missing device, a device of the wrong type, M1 and M2 or
M3 and M4 of unequal size, an odd pair count, a unit count that is not a whole
number, a missing capacitor or resistor table, a missing beta_ref.toml and a
block name other than the file's stem.

The op-amp's ports, in the order of its .subckt:

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and every substrate tie |
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | drives 2 pF |

## Sizing engine

`havic size` reads the device tables, the specification's corners and rows,
havic/sizing/miller_targets.toml, which holds the targets of DR-1, DR-4 and
DR-6 and our choices of unit sizes and inversion levels, and
havic/sizing/bias_scales.toml, which gives the reference's bias at every
corner and temperature. It writes designs/miller_opamp.toml, which names its
generator and holds every unit count and size, M7C among them, Cc and Rz in
units, the reference's bias at tt, the operating point it assumed at tt, its
predicted figures and its worst points. A target that no candidate meets is
written under `[misses]`, and a hard constraint that none meets stops the
engine with an error that names it, before any file is written. When the
targets file gives `cc_units`, the count that simulation of the block
decided, the file takes that count with the search's own as
`proposed_units`, the figures are the model's at that count, and any rule
of the model that the count breaks is written under `[misses]` too. The
netlister reads this file as the block miller_opamp, and `havic core-arrays`
writes the core's eight arrays from it as design files, designs/miller_core_*,
which the Makefile tiles with the other cells before the composer lays the
block out.
tests/test_engine.py runs the engine and requires the committed file byte for
byte.

`havic window` takes the sized op-amp and finds, at each temperature of the
rows, the least bias scale with which the model keeps the 20 MHz row at every
corner, and the reference current at which the op-amp's supply reaches the
150 uA row at the corner that draws most for each microamp of the TAIL copy.
The reference's current rows take their limits from it (Bias reference note,
Window).

`havic scales` runs the bias bench on the reference's schematic through
`signoff sim` at the corners of signoff/opamp.limits.toml and at the
temperatures of its phase margin row, where the sizing engine holds its
rows. M5 takes its scale from iref_ua, the TAIL copy's current, and M7 from
icasc_ua, the cascoded copy's current with its drain at vcm. The file also
keeps vbc_mv, which M7C's gate takes, and idd_ua, the reference's own supply
current with its VBC branch and start-up. Each scale is
the current over its value at tt, 27 C, rounded to four places, from the
five significant digits that signoff prints. signoff sim exits with 1 when a
row misses, and with `--at` every row of the bench is judged at all three
temperatures, so the 125 C current row misses at -40 C on every run. We take
that exit when every row was measured and refuse any other, as well as a
missing, repeated or unreadable point and a figure that is not positive,
before any file is written.

`havic crosscheck` writes the cascoded core from the design file with an
ideal bias current into MB and an ideal VBC at each point's simulated
values, and runs the loop and step benches and a pole-zero analysis of a
linear netlist at tt, 27 C and at the model's worst points for DC gain and
phase margin. It prints each figure beside its tolerance and fails on one
out of tolerance, unless signoff/pending lists it as
`havic:miss:crosscheck_KEY`. A key at a point other than tt ends in the
point's corner and temperature. `make crosscheck-corners` runs the loop and
step benches at all 21 points beside the model, outside CI. The design note
Sizing of the Miller op-amp gives the design, the model and the figures of
these commands.

| Key | Figure | Tolerance |
|---|---|---|
| p2, nulling_zero, mirror_pole | tagged root at the design's Cc, at tt | 35 %, in the same half plane |
| dc_gain | loop bench, at every point | 3 dB |
| phase_margin_cc, phase_margin_half_cc | loop bench, Cc at every point and Cc/2 at tt | 4 degrees |
| overshoot_cc, overshoot_half_cc | 10 mV follower step at tt | 30 %, at least 0.5 points |
| rising_slew_half_cc, falling_slew_half_cc | 250 mV follower step at Cc/2, at tt | 30 % each |
| saturation_m5, saturation_m7, saturation_m7c | every unit's vds over vdss at both levels of the 250 mV step, at every point | 0 V |

## Layout of a block

`havic compose BLOCK.toml --build build` writes build/gds/BLOCK.gds from the
arrays that `havic build` wrote into build/gds, and `make layouts` runs it on
every block of LAID_BLOCKS in the Makefile, beta_ref before miller_opamp,
which places it. Each array is a cell of its own, placed as an instance, and
its unit cells are renamed after it, because every array names its PCell's
cell alike. A placed block keeps its cells' names, which its own composition
made unique. The composer draws only what joins the instances.

The floorplan lives in the block file, and for the sized op-amp in
designs/floorplans/miller_opamp.toml, which places the core's eight arrays
and XREF in one level. The netlist keeps miller_core as a subcircuit, and
LVS compares the flattened layout with it. Each instance gives `place`, the lower
left corner of its outline in um, and `orientation`, one of R0, R180, MX and
MY. The `[layout]` table declares where each row of arrays starts, and the
channel of every signal port's pin. Channel 0 lies below row 0, channel k
between rows k - 1 and k, and the last one above the top row. Rows stay
numbered when an instance is left out, as under the startup_removed fault.

```toml
[layout]
rows = [0, 19.5, 44, 67]
pins = {VBN = 2, VBC = 2, TAIL = 2, SINK = 2}
joins = {RS = 3}          # optional, forces a net's channel
shields = ["VBN", "VBC"]  # optional, VSS tracks beside these nets' tracks
```

| Layer | Use |
|---|---|
| Metal1 | a 1 um tab from each ring to its rail's strap in the channel below and above the array |
| Metal2 | a VSS and a VDD strap, 1 um wide, in every channel, from side to side |
| Metal3 | the VSS side strap left of the arrays and the VDD side strap right of them, with the supply pins, and the risers that carry each trunk into its channel |
| Metal4 | one track a net in each channel it uses, with the net's label, and a pin shape for a port |
| Metal5 | a bridge between a net's tracks in two channels, over the arrays, and the riser from a cmim plate or a placed block's track |
| TopVia1 | the drop from a cmim array's TopMetal1 tab to its Metal5 riser |

A terminal joins in the channel above its row, the top row's in the channel
below, so that a net in two neighbouring rows meets in the channel between
them. A net in rows further apart gets a track in each channel and a Metal5
bridge. A resistor head gets a via stack up to Metal3. A trunk on VSS or VDD
lands on its strap with a via.

A cmim array brings its bottom plate out on a Metal5 tab and its top plate
on a TopMetal1 tab, each labelled. The bottom plate's riser starts at its
label, and the top plate's TopVia1 sits on the tab where the tab encloses it
by 0.42 um and its 0.62 um Metal5 pad keeps 0.24 um from the bottom plate. A
placed block brings each supply out on a Metal3 side strap, which the
composer carries into the channels below and above it, and each signal port
on a labelled Metal4 track in its own channel. A Metal5 riser joins such a
track to ours, at the first place along it that clears the block's own
Metal5. A port tied to a supply in our block, such as the reference's
VSS_START, TAIL and SINK in the op-amp, is joined to the block's side strap
of that supply on Metal4.

A net named under `shields` is parted from every other signal's track in a
channel by a VSS track, which runs from the VSS side strap to the shielded
track's end. Two shielded nets may lie side by side, and a track at the
channel's edge needs none there. Every net that the composer joins is labelled
in the top cell, which names it in sign-off's extraction and lets a bench
set or probe it after extraction, without making it a port. Inner nets of an
array that reach no other instance, such as P1 to P3 of the pull-up chain,
are left alone.

The composer refuses a plan, naming the instances or the net, when two
outlines overlap or lie closer than 0.62 um (NW.b, the widest space the
arrays' outer layers need), an array brings no labelled terminal for a port
that must be joined, a forced channel does not border a terminal's row, a
signal port has no pin channel, a channel between two rows is too low for
its straps and tracks, a place or orientation is missing or garbled, a
`shields` entry is garbled or names no signal net, a cmim tab has no room for
a TopVia1, a placed block's track has no room for a riser, a placed block's
side strap lies on a signal, or two of its own shapes of different nets
touch or come closer than the kit's space (the wide space beside wide
lines). Two ring tabs of one rail keep that space from each other too, so
that their vias on a shared strap keep V1.b.

## Layout of a MOS array

Units sit at one pitch in x and y. Below each row runs one Metal2 track for
every source and drain net of that row, and above it one track for every gate
net. Each track ends on a Metal3 trunk of its net right of the array, and the
pin label sits on the trunk. The rail's trunk drops onto the guard ring, which
carries the rail's label on Metal1.

A design file may name pairs of nets that never take neighbouring tracks or
trunks, `keep_apart = [["X", "OUT"]]`. The tiler then orders each channel's
tracks and the trunks so that another net lies between the two, or an empty
pitch where no other net exists, and refuses a plan in which a kept pair
still runs closer than two pitches on one layer. With `flip_rows = true`
every second row is mirrored, so that two rows face gate to gate and share
their gate tracks. `havic core-arrays` keeps X and OUT, and OC and OUT,
apart in every array that holds both, and flips the drive array's rows
(DR-17).

## Layout of the passive arrays

cmim_array units sit 2 um apart, MIM to MIM, so the Metal5 bottom plates
stay 0.8 um apart and the TopMetal1 top plates 1.96 um apart, above TM1.b.
Every pair of neighbours, across and up, is joined by a 2 um strap on Metal5
and on TopMetal1. No solid plate grows beyond one unit, far below the 35 um
square above which the kit asks for slits. The bottom plate leaves on a Metal5 pin left of the first unit,
and the top plate on a TopMetal1 pin right of the last unit of the bottom row.

rppd_array units sit 1 um apart, body to body. Neighbouring contact heads on
one net share a Metal1 bar, and the dummies' heads run on Metal1 straight
into the ptap ring. The ports are Metal1 pins on the heads where `a` and `b`
first appear.

| Cell | Unit | Units | Typical value |
|---|---|---|---|
| cmim_array_w5u_n8 | 5 x 5 um | 8 in 4 columns | 306.4 fF |
| cmim_array_w5u_n13 | 5 x 5 um | 13 in 5 columns | 497.9 fF |
| cmim_array_w7u_n4 | 7 x 7 um | 4 in 2 columns | 298.5 fF |
| rppd_array_w1u_l8u_s2 | 1 x 8 um | 2 in series | 4.251 kOhm |
| rppd_array_w1u_l8u_s7 | 1 x 8 um | 7 in series | 14.88 kOhm |
| rppd_array_w0p5u_l4u_p4 | 0.5 x 4 um | 4 in parallel | 542.8 Ohm |

The values are hand values from the kit's typical models, 1.5 fF/um2 and
40 aF/um of edge for cap_cmim, and for rppd 260 Ohm a square over w + 12 nm
with 35 Ohm um over w at each end. tests/test_passive.py simulates the
committed netlists with ngspice at the typical corner and holds each value
within 0.5 % of these, which also catches a series strap netlisted in
parallel. The first two cmim arrays are Cc at about 0.3 and 0.5 pF, the first
rppd array is Rz and the second is the reference's Rs, at the plan's values
until the sizing engine sets them.

## Layout checks

`make check-layout` runs two checks of our own on every cell in designs/ and
on every block that the composer lays out, because no kit deck judges them. For each built GDS it runs the kit's KLayout
LVS script in deep mode with `--no_simplify`, reads the lvsdb back, and takes
each extracted gate with its position and its terminal nets. The run folder
of each cell is build/check/CELL, and two cells run at a time. The cmim and
rppd arrays hold no MOS device, so neither check has anything to judge there,
and the report lists them as not checked.

The centroid check groups the gates by their gate net and their pair of
source and drain nets, and names each group by the design file's nets. It
fails when

- a gate's W or L differs from the unit's, which is how a merged extraction
  shows (DR-8),
- a group, or the dummies, has a different number of gates than the pattern
  times `ng`,
- the layout has a different number of rows or gates a row than the pattern,
- a row does not start and end in a dummy, or
- in a matched array, two groups have centroids more than one database unit
  apart.

Matched arrays are every diff_pair and current_mirror and every mos_array
from the common_centroid or centre generator. Interdigitated arrays get the other
checks, and their spread is printed with a star.

The guard-ring check derives the kit's ptap (Activ and pSD outside NWell)
and ntap (Activ in NWell without pSD) from the GDS. Every NMOS gate must lie
in a hole of a ptap polygon, and every PMOS gate in a hole of an ntap polygon
inside the gate's own n-well. Each ring must then sit on one extracted net,
probed on every extracted layer that covers the whole ring but not all of its
inside, and that net must carry the label VSS for a ptap ring or VDD for an
ntap ring. A layer that also covers the inside is the n-well or the kit's
substrate layer, which spans the whole layout and in a block lies under the
n-wells on VSS.

The output is one line a cell and then one line for each failure, in the form

    check-layout: diff_pair_w1p6u_l2u: centroid: devices A and B have centroids 1550.0 nm apart, more than 1 database unit

| Column | Meaning |
|---|---|
| gates | extracted gates, one a finger, dummies included |
| spread_nm | largest distance between two group centroids |
| rings | each ring's tie and net, with a count where a block repeats one |

A missing or unreadable GDS or lvsdb, an extraction that stops or writes no
lvsdb, or an lvsdb without the cell fails the cell. The written layouts in
tests/cases/check_layouts.toml are built by the tiler and then edited, and
they cover a centroid one database unit off (passes) and 1.25 units off
(fails) for each device, a unit missing from each device, a row without end
dummies, a 5 nm gap in a ptap and in an ntap ring, and a ring whose VSS label
is gone. Two of them have a dummy at each end of every row and no dummy rows,
a two-row NMOS array and a one-row PMOS mirror, and they cover a top row
that lost its end dummy, the mirror's centroids just inside and just past
one database unit, and a gap in the ring right under the mirror's row.

### Blocks

The blocks checked are those of LAID_BLOCKS in the Makefile, beta_ref and
miller_opamp.
The kit's extraction of a block's GDS keeps each array as a subcircuit, whose
devices have no place in the block, so we extract a copy instead,
build/check/BLOCK/BLOCK.gds. The copy has the arrays flattened into the top
cell and the labels inside them removed, and a placed block is flattened
into the top cell first. The kit's unit cells stay cells,
since with those flattened too the extraction returns no dummy. Each net of
the block then takes its name from the label that the composer writes on its
track in the top cell, and a ring reaches its supply only through its tab and
strap. The block's rppd and cap_cmim devices are passed over.

The guard-ring check runs on the whole block as on a cell. The centroid check
runs on each matched array of the block alone, the pair and both mirrors of
beta_ref. It takes the gates that lie inside the instance's outline, which it
finds from the block file and the array's built GDS as the composer does, and
renames the design file's nets to the block's through the instance's `nets`
table. A unit moved in the block's layout, a merged extraction, or an array
built from another pattern than its design file's fails there as in a cell.
The block also fails when

- a gate lies inside no MOS array's outline, or inside two,
- an array that is not matched has another number of gates inside its outline
  than its pattern times `ng`, or a placed block another number than all its
  MOS arrays together, whose centroids the block's own check holds,
- the GDS places an array elsewhere than the block file does, or places one
  that the file does not, so that the block must be composed again, or
- the block file has no `[layout]` table.

The block's line gives all its gates and its rings, and an indented line
under it gives each matched array's gates and spread.

The written block tests/cases/check_block.toml holds a centre array and a
mirrored PMOS pair under other net names than their design files'. Its tests
move the centre unit 1 nm (passes) and 2 nm (fails), build the centre array
from an off-centre pattern, take a merged extraction, remove the rings' tabs,
shift an instance, and give no GDS and a block file without a layout.

## Rule measurements

`make rules` measures two of the kit's rules with our own KLayout scripts on
every cell in designs/ and every laid-out block, beside the kit's DRC deck
that sign-off runs. A block is measured on its whole GDS, the arrays' shapes
through the hierarchy, as a cell is. It prints one line a cell or block, the worst figure of each class over all cells, a line
for each violation, and a verdict line `rules: PASS` or `rules: FAIL`.

The LU.b measurement takes the N+ area (Activ without pSD or nSD:block) and
the substrate ties (Activ with pSD) in the p-well, which is everything
outside NWell and PWell:block, as the kit's deck derives them. It reports the
largest distance from any point of the N+ area to the nearest tie, and it
fails above 20 um. The kit's deck only asks that each N+ polygon touch the
ties grown by 20 um, so a long strip with one end near a tie passes there.
Ours finds the farthest point itself, which often lies inside an edge or
inside the area, by a branch-and-bound search over convex pieces of the N+
area that stops when no piece can hold a point 0.01 nm farther. N+ with no
tie in the cell fails.

The wide-metal measurement takes the parts of each metal that are wider than
a class's width and measures the space from them to any metal facing them
over a run above the class's run, in another polygon or across a notch. It
reports the smallest such space within ten times the limit.

| Rule | Layers | Wider than | Run above | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| Mn.e | Metal2 to Metal5, each alone | 0.39 um | 1 um | 0.24 um |
| Mn.f | Metal2 to Metal5, each alone | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

We keep shielding off in this separation check. With it on, the edge of a
wide part hides the metal edge it lies on, and a wide line beside another
wide line, or across a notch, is never measured. The kit's deck misses
exactly these pairs. Written layouts with two 0.5 um Metal1 lines 0.21 um
apart, a 0.21 um notch between 0.5 um Metal1 arms and two 0.5 um Metal3 lines
0.23 um apart pass sign-off's DRC, which flags only the wide line beside a
narrow one. This stands in signoff/pending as a `tool:` row.

A missing or unreadable GDS, or a GDS without the cell, fails the cell, and
a block file without a `[layout]` table fails the block. The written
layouts in tests/cases/latchup_layouts.toml and
tests/cases/wide_metal_layouts.toml hold a case 0.01 um on either side of
every limit, width and run, unequal figures in both orders, and one layout of
each kind with a figure worked by hand.

### Antenna rules

Sign-off does not run the kit's antenna rules, so `make antenna` runs the
kit's own antenna deck, rule_decks/antenna.drc of its KLayout DRC, with
`klayout -b` on every cell that signoff/opamp.toml lists with a layout. These
are the cells of [library] at its layout pattern and each [[cell]] whose
layout is not empty. The deck is read in place from the kit and runs in deep
mode with one thread. Two cells run at a time, each in build/antenna/CELL
with a temporary folder of its own. We count the items of each rule in the
deck's report database, and a cell passes only with none.

The output is one line a cell with its error count and the rule with the
most errors, then a line for each failing cell with every rule's count and
where the first marker of its worst rule lies, and a verdict line
`antenna: PASS` or `antenna: FAIL`. The deck reports Ant.b once for each
level from the antenna's metal up to TopMetal2, so one gate on a long Metal1
line counts as seven errors. It takes a gate's protection diode from the
whole net, so a diode that only an upper metal reaches also lifts the limit
of the levels below from a ratio of 200 to 20000.

A missing deck or GDS, a klayout run that stops or takes more than 600 s,
and a report that is missing, unreadable, made for another top cell, or
holding an item under none of its rules fail the cell. The written layouts in
tests/cases/antenna_layouts.toml hold a gate on 200 um of Metal1, GatPoly
over field at ratios of 201 and 199 against the limit of 200 of Ant.a, and a
clean gate. Stand-in decks beside them stop, write no report, write half a
report and never end.

## Device tables

`make tables` runs `havic tables --out build/tables`, which sweeps
sg13_lv_nmos and sg13_lv_pmos in ngspice and writes one table for each
device, process corner and temperature, as
build/tables/DEVICE_PROCESS_TEMP.csv, with -40 C written m40. The tables are
rebuilt, never committed, and each begins with a comment line naming its
generator.

| Axis | Values |
|---|---|
| device | sg13_lv_nmos, sg13_lv_pmos, one unit of w = 2 um and ng = 1, bulk on the source |
| process | tt, ss, ff, sf, fs of cornerMOSlv.lib |
| temperature | -40, 27, 125 C |
| L | 0.13, 0.2, 0.3, 0.4, 0.5, 0.75, 1, 1.5, 2, 3, 4 um |
| \|VDS\| | 0.1, 0.2, 0.3, 0.4, 0.6, 0.8 V, with 0.3 V for M7C, whose VDS runs from 0.15 to 0.35 V over the 21 points |
| \|VGS\| | 0 to 1.2 V in 10 mV steps |

Each table is one ngspice run. Its deck holds every length at every VDS on
one swept gate, and the PSP op values are saved along the DC sweep. Every run
has its own folder with a `.spiceinit` that sets one thread and loads
psp103.osdi, and `--jobs` runs (2 by default) go at once. All 30 tables take
5 to 9 s on two jobs. A run that stops, or writes fewer sweep points or
vectors than its deck asks for, fails the build, and the build then removes
every table of its grid.

| Column | Unit | Meaning |
|---|---|---|
| l, vds, vgs | m, V, V | the grid point, PMOS voltages as magnitudes |
| density | A/m | \|Id\| over W |
| gm_id, gm_gds, gmb_gm | 1/V, 1, 1 | |
| cgs_w, cgd_w, cgb_w, cdb_w, csb_w | F/m | lumped terminal capacitances over W |
| cgg_w, cdd_w, cdg_w, cds_w, css_w, csg_w, csd_w | F/m | the drain, gate and source rows of the capacitance matrix over W |
| vth, vdsat | V | PSP's vth and vdss, as magnitudes |

PSP's op capacitances are intrinsic. The overlaps with their fringe are the
separate cgsol and cgdol, the gate-bulk overlap is the parameter lp_cgbov
(nil for the nmos, about 1.4 % of cgb for the pmos), and the junctions are
cjd and cjs. The tables take the gate's row of the capacitance matrix, the
gate current when s, d or b moves, and the bulk's row for the drain and the
source, the bulk current when d or s moves.

| Column | Sum of PSP op values |
|---|---|
| cgs_w | (cgs + cgsol) / W |
| cgd_w | (cgd + cgdol) / W |
| cgb_w | (cgb + lp_cgbov) / W |
| cdb_w | (cbd + cjd) / W |
| csb_w | (cbs + cjs) / W |
| cgg_w | (cgg + cgsol + cgdol + lp_cgbov) / W |
| cdd_w, cdg_w, cds_w | (cdd + cgdol + cjd) / W, (cdg + cgdol) / W, cds / W |
| css_w, csg_w, csd_w | (css + cgsol + cjs) / W, (csg + cgsol) / W, csd / W |

The sizing engine's model takes the last seven whole, because the matrix is
not symmetric. In saturation cdg, the drain current when the gate moves, is
many times cgd, and M6's cdg forms a path from X to OUT a tenth the size of
Cc. The input pair's cdg feeds INN forward into the mirror node, which puts a
right-half-plane zero near 125 MHz with the pair at 3 um (Sizing of the
Miller op-amp, Attempts). A model with the five lumped capacitors alone missed the transistor-level
loop gain of a trial op-amp by 12 degrees at 100 MHz.

PSP's cdb and csb, the drain and source current when the bulk moves, are
the other half of those entries. In saturation cdb holds the bulk's pull on
the channel charge, two to three times the junction at L = 2 um, which a
drain node that moves itself never sees. With cbd, cgd_w + cdb_w is the
drain node's own capacitance within 1 % at the test point. No reciprocal
lumped model gives the source its own capacitance: the channel carries a
source step to the drain, so a source node sees less than cgs_w + csb_w, at
long L and high VGS even less than cgs_w alone.

The loader reads a folder back:

```python
from havic.sizing import tables
t = tables.load("build/tables")
p = t.point("sg13_lv_nmos", "tt", 27, 2e-6, 0.4, gm_id=15)   # or density=...
p.vgs, p.density, p.gm_gds, p.cgs_w
t.lengths
```

`load` needs both devices for every process and temperature it finds, every
column, and every point of the grid that the files hold together. `l`,
`process` and `temp` must be grid values, with `l` within 1 pm, and `vds` is
interpolated linearly between grid values. Along the VGS sweep a density
lookup interpolates in log(density). A gm/Id lookup uses the sweep above the
gm/Id maximum, where gm/Id falls with VGS, and interpolates the density in
its log there too. Anything outside the grid or the sweep raises HavicError.

The figures hold for arrays of 2 um single-finger units, which is how the
netlister writes every array, one device line a unit. The kit's models do not
scale with the finger width. At L = 0.75 um and the same density, one 6 um
finger needs 21 mV less VGS than the table (nmos) and has 4.5 % less
gm/gds and 2.3 % less gm/Id (pmos). Three 2 um fingers in one device share
their inner diffusions and overlap fringe, so their cdb_w is about 30 % and
their cgd_w 12 to 22 % below the table. The test of the single 6 um finger stays
in tests/test_tables.py as an expected failure.

## Benches

The loop, step, supply and startup decks in benches/ instantiate
`miller_opamp` by name with its ports in the order VDD VSS INP INN OUT, as a
unity follower fed from {vdd}, with an ideal voltage source holding INP at
{vcm} and {cload} on OUT. The specification's rows apply to that drive.
Resistance in series with INP lowers the phase margin and the unity-gain
frequency and raises the overshoot. The startup deck holds three such
followers. The bias and bias_start decks
instantiate `beta_ref` with its ports in the order VDD VSS VSS_START VBN VBC
TAIL SINK, fed from {vdd}, with VSS_START at 0 V and sources holding TAIL at
0.3 V and SINK at {vcm}, where the op-amp's tail node and its output in the
follower would hold them. The decks
carry no models, parameters or cells, which sign-off supplies. Each prints
its figures as `name = number` lines, and a figure only when every measure
behind it succeeded.

| Bench | Figures | Method |
|---|---|---|
| loop | dc_gain_db, ugf_mhz, pm_deg | Middlebrook's double injection, a voltage and a current source between OUT and INN, AC from 0.1 Hz to 10 GHz at 100 points a decade |
| step | overshoot_pct, settle_ns, and each edge's overshoot, settling time and slew | INP steps by vstep around vcm with 1 ns edges, rising at 50 ns and falling at 550 ns, a 500 ns window after each |
| supply | idd_ua | operating point of the follower, the current drawn from VDD by the whole block, reference and start-up included |
| startup | settle_us, settle_ramp_us, settle_release_us, live_vbn_mv, live_idd_ua | 14 us of transient on three followers, one live at its operating point, one with VDD ramped from 0 V in 1 us, and one with VBP, VBN, VBC and OUT released from VDD, 0 V, 0 V and 0 V |
| operating_point | vbn_mv, vbc_mv, tail_mv, mirror_mv, x_mv, oc_mv, out_mv, idd_ua, first_stage_db, second_stage_db | operating point of the follower with the inner nodes read through the hierarchy, then 1 V injected between OUT and INN at 1 Hz for the two stages' gains; no row reads it |
| bias | iref_ua, isink_ua, vbn_mv, vbc_mv, idd_ua, istart_ua | operating point without a nodeset, the currents into TAIL, SINK and VDD, and the start-up branch's current after start, out of VSS_START |
| bias, cascoded copy | oc_mv, m7_margin_mv, m7c_margin_mv, icasc_low_ua, icasc_ua, icasc_high_ua, cascode_change_pct, cascode_match_pct | the same operating point with the copy's drain at 0.5 V, then two more with it at vcm and at VDD - 0.2 V |
| bias_start | start_us, start_ramp_us, start_release_us, live_iref_ua, live_vbn_mv, live_idd_ua | an operating point of a live instance, then 7 us of transient with VDD ramped from 0 V in 1 us on a second instance and VBP, VBN and VBC released from VDD, 0 V and 0 V on a third |

The loop bench takes the loop gain with the sign that gives negative
feedback a phase of 0 at DC and prints nothing when the phase at 0.1 Hz is
more than 90 degrees away. With several 0 dB crossings, ugf_mhz is the last
and pm_deg the least margin over all of them. The step bench takes the
final value at the end of each window, and an edge that is still outside
the band of 1 % of vstep within the last 200 ns of its window prints no
settling time and no overshoot. The supply bench prints nothing when its
operating point fails.

The startup bench guides its live follower with .nodeset and holds the
released follower's VBP, VBN, VBC and OUT with .ic, without uic. INP of the
ramped follower rises with VDD in proportion, so every node starts at 0 V.
Each case's figure is the time from the end of the ramp, or from the
release, until OUT stays within 10 mV of vcm, and 0 when that happens before
the ramp ends. settle_us is the longer of the two. A case prints nothing,
and settle_us is not printed, when

- OUT starts inside the window, so no start was seen,
- OUT is outside the window anywhere in the last 2 us,
- its VBN ends more than 20 mV or its supply current more than 20 % from
  the live follower's, or
- the transient or its measure fails.

The third keeps a reference held near zero from passing through the
follower's feedback (DR-9). Its tolerances are wide because each follower
draws its own mismatch, which put the cases up to 4.3 mV and 8.5 % from the
live follower over 10 samples at ss_wcs and ff_bcs, -40 and 125 C. A live
follower caught in the zero-current state voids the ramped case, which
starts without the start-up branch. Starts up to 11 us after the ramp and
12 us after the release are measured. The transient uses Gear integration
with steps of at most 50 ns and takes about 14 s at tt on one core. With
the trapezoidal rule OUT of the released follower rang and entered the
window about 100 ns late, and with 100 ns steps the block without its start-up
branch stopped on a time step too small at ss_wcs, -40 C.

`havic.sizing.ngspice.run` runs a deck on a DUT netlist at one of the
corners of signoff/opamp.limits.toml in a run folder of its own. It writes
the kit's MOS, resistor and capacitor corner libraries, the parameters and
the temperature after the deck's title line, runs `ngspice -b` with one
thread, and returns every figure printed. It raises on a non-zero exit, an
ngspice error line, a failed measure, an .ic or .nodeset on a node that the
circuit lacks, a voltage source's PWL whose time goes back, a value it
cannot read and an expected figure that is missing, since ngspice exits
with 0 after most of these.

The start-up branch has a ground pin of its own, VSS_START, which carries
the sources of both of its NMOS devices. The pull-up chain's current leaves
through the device that senses VBN and VBP's through the device that pulls
it down, so after start every microamp the branch draws leaves the cell
through VSS_START. The bias bench holds VSS_START at 0 V with a source of
its own, VSTART, and istart_ua is that source's current, positive out of
the cell. The bench reads no device of the cell by name, since extraction
renumbers them, and in the op-amp VSS_START joins VSS.

The bias bench also holds a cascoded copy of MB for the op-amp's output
stage, four 2u / 3u units with their gates on VBN, each under one 2u / 0.75u
unit of M7C with its gate on VBC. The copy is a subcircuit of the deck
itself, so its device names hold after extraction too. Its drain steps from
0.5 V to vcm and to VDD - 0.2 V by `alter` between three operating points.
oc_mv is the copy's node OC and m7_margin_mv and m7c_margin_mv each
device's drain-source voltage above the model's vdss, all three with the
drain at 0.5 V. cascode_change_pct is the copy's change from 0.5 V to
VDD - 0.2 V in percent of its current at 0.5 V, and cascode_match_pct its
current at vcm against iref_ua in percent of iref_ua.

The start bench guides its live instance with .nodeset and holds VBP, VBN
and VBC of the released instance with .ic, without uic. The TAIL and SINK sources of
the ramped instance rise with VDD in proportion, so every node starts at
0 V. Each case's figure is the time from the end of the ramp, or from the
release, until the TAIL current stays within 2 % of the live value, and 0
when that happens before the ramp ends. start_us is the longer of the two.
A case prints nothing, and start_us is not printed, when

- its current starts inside the window, so no start was measured,
- its current is outside the window anywhere in the last 2 us,
- its VBN ends more than 10 mV or its supply current more than 5 % from the
  live value, or
- the live current is less than ten times the current of the held
  zero-current state, which voids both cases.

The last two keep a reference held near zero from passing (DR-9). The run
lasts 7 us, so starts up to 4 us after the ramp and 5 us after the release
are measured. The transient uses Gear integration with steps of at most
2 ns. With the trapezoidal rule the TAIL source's current rang by 13 % from
step to step after the release, and with 10 ns steps the release of an
interim netlist of the reference entered the window 34 ns earlier than with
1 ns steps.

Sign-off runs the bench at 21 points on the extracted reference and at 21
more under the fault startup_removed. In `signoff sim signoff/opamp.toml
bias_start --corner tt,ss_wcs,ff_bcs --at temp=-40,27,125 -j 2` on commit
9ecbd15 the nine runs took 170 s of processor time, about 19 s each, and
95 s on two cores. The 12 us run on commit 1929573 took 317 s and 172 s
and printed the same figures to every digit.

tests/test_benches.py runs the step bench on written waveforms in
tests/cases/step_waveforms.toml, each with its figures worked by hand, and
the loop bench on linear stand-ins whose figures it computes from their
transfer functions. The stand-ins are two-pole networks of about 45 and 75
degrees, one with a trap that makes three 0 dB crossings, one with its
inputs swapped and one whose loop gain is still above 0 dB at 10 GHz. It
also runs both benches at tt on a provisional transistor-level op-amp with
ideal bias, tests/cases/two_stage_opamp.spice, and compares its loop gain at
1 Hz with the product of its two stages' gm/gds from the operating point.

tests/test_bias_benches.py runs the bias bench on stand-ins whose currents
are set by ideal sources, tests/cases/beta_ref_known_currents.spice. A
start-up current sent out of VSS_START must come out as istart_ua with its
sign, just inside and just past the 0.5 uA of beta_ref_startup_current and
negative when it flows into the cell, an open VSS_START must give zero, and
a stand-in without VSS_START, a garbled current and a missing stand-in must
stop the run. The start bench runs on stand-ins whose TAIL current, VBN and
supply current follow the written waveforms of
tests/cases/start_waveforms.toml, each with its figures worked by hand. The
test writes a copy of the start deck whose three instance lines name the
stand-ins, with every other line unchanged. The cases hold a start before
and after the end of the ramp, unequal starts in both orders, currents that
never settle or leave the window, currents that enter or come back just
before and just after the hold starts at 5 us, a case just past each limit
and stand-ins that are missing or garbled, which must stop the run. It
also runs both benches on netlists/beta_ref.spice at tt, compares the bias
bench's operating point with the start bench's live instance, and compares
istart_ua with the drain currents of the start-up array's two devices, which
a copy of the deck reads by their schematic names. It requires the cell
without its start-up branch to draw nothing from its open VSS_START and to
print no start, or one over 2 us, at ss_wcs and -40 C.

For the cascoded copy the test writes a copy of the bias deck whose XCOPY
line names a stand-in from tests/cases/cascode_copy_known.spice, a current
source beside a resistor, so that the copy's current at each drain level
follows from Ohm's law. The cases in tests/cases/cascode_copy_cases.toml
put the change and the match just past and just inside each limit of the
rows beta_ref_cascode_change and beta_ref_cascode_match, on both sides. A
stand-in without node OC or without one of the probed devices, and one
whose current is zero at 0.5 V, must stop the run.

tests/test_opamp_benches.py runs the startup bench on stand-ins whose OUT,
VBN and supply current follow the written waveforms of
tests/cases/startup_waveforms.toml, each with its figures worked by hand,
in a copy of the deck whose three instance lines name the stand-ins. The
cases hold a start before and after the end of the ramp, unequal starts in
both orders, starts just inside and just past 10 us, outputs that never
settle, leave the window or start inside it, VBN and supply currents just
inside and just past each tolerance, a dead live follower, and stand-ins
that are missing or garbled, which must stop the run. Each void must give
its reason in the log. The test runs the supply bench on a load whose
current follows from Ohm's law and on one whose operating point fails. It
also runs both benches on netlists/miller_opamp.spice at tt, requires the
supply bench's current within 1 % of the live follower's, and requires the
block without its start-up branch to print no start, or one over 10 us, at
ss_wcs and -40 C.
