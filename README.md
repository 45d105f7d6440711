# HAVIC

HAVIC (Hierarchical Analog Verified IP Cells) is a Python library for analog
blocks on IHP SG13G2. Its array compiler describes each matched structure once,
as a tile pattern, and from that one pattern the tiler draws the layout with the
kit's SG13_dev PCells and the netlister writes the matching SPICE. A sizing
engine and the first block, a two-stage Miller op-amp with its beta-multiplier
reference, come later.

## What is built

| Part | State |
|---|---|
| tile patterns | interdigitated rows, common-centroid grids (ABBA over BAAB), mirror rows with the reference in the centre, dummy rings, centroids |
| netlister | one kit-device line per unit, dummies tied to their rail |
| tiler | SG13_dev nmos and pmos PCells, gate contacts, Metal1 stubs, Metal2 row tracks, Metal3 trunks, pin labels |
| guard rings | closed ptap ring on VSS around NMOS arrays, n-well with a closed ntap ring on VDD around PMOS arrays |
| diff_pair | a common-centroid MOS array of two devices on one source net, inside a ring of dummies |
| current_mirror | a MOS array of devices on one gate and one source net with a diode-connected reference, which the mirror generator puts in the centre of each row |
| layout checks | centroid order and guard rings on the kit's extraction of every built cell, `make check-layout` |
| faults | centroid_broken and guard_ring_deleted, planted by sign-off |
| cells | twenty in signoff/opamp.toml, the fourteen MOS arrays (two sizes of each kind and a sweep of unit sizes), two diff pairs and four current mirrors |

Everything that is not built or not met yet is a row in signoff/pending, one
row for each item. The stretch rows of the specification gate nothing, and
signoff refuses a pending row under them, so their rows carry a reason that
starts with `tool:` until their benches exist.

## Tools

We need these on PATH, with the kit ihp-sg13g2 under `$PDK_ROOT`:

- `signoff`, the machine's sign-off command, which runs the kit's DRC, Magic
  and netgen LVS, extraction and the benches. Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is listed in signoff/pending.
- KLayout, which runs the tiler as `klayout -zz -r`.
- Python 3.11 or later and GNU make.

## Use

Build every layout and netlist and run the whole sign-off:

    make signoff

Run the tests:

    make test

Run our own layout checks on every built cell:

    make check-layout

These commands set up `.venv` with the Python packages the project imports on
first use. `make` alone builds the layouts into build/gds and the netlists into
build/netlist. `make netlists` copies the built netlists over the committed
schematics in netlists/, which sign-off compares with a fresh build.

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

The mirror generator gives every row the same arrangement, so each count must
divide by `rows`. The reference's units take the centre of the row, and the
other devices follow in mirrored pairs outward, spread in proportion to their
pair counts. Only the reference may have an odd count a row, since the row
could not be symmetric otherwise.

## Layout of a MOS array

Units sit at one pitch in x and y. Below each row runs one Metal2 track for
every source and drain net of that row, and above it one track for every gate
net. Each track ends on a Metal3 trunk of its net right of the array, and the
pin label sits on the trunk. The rail's trunk drops onto the guard ring, which
carries the rail's label on Metal1.

## Layout checks

`make check-layout` runs two checks of our own on every cell in designs/,
because no kit deck judges them. For each built GDS it runs the kit's KLayout
LVS script in deep mode with `--no_simplify`, reads the lvsdb back, and takes
each extracted gate with its position and its terminal nets. The run folder
of each cell is build/check/CELL, and two cells run at a time.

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
from the common_centroid generator. Interdigitated arrays get the other
checks, and their spread is printed with a star.

The guard-ring check derives the kit's ptap (Activ and pSD outside NWell)
and ntap (Activ in NWell without pSD) from the GDS. Every NMOS gate must lie
in a hole of a ptap polygon, and every PMOS gate in a hole of an ntap polygon
inside the gate's own n-well. Each ring must then sit on one extracted net,
probed on every extracted layer that covers the whole ring, and that net must
carry the label VSS for a ptap ring or VDD for an ntap ring.

The output is one line a cell and then one line for each failure, in the form

    check-layout: diff_pair_w1p6u_l2u: centroid: devices A and B have centroids 1550.0 nm apart, more than 1 database unit

| Column | Meaning |
|---|---|
| gates | extracted gates, one a finger, dummies included |
| spread_nm | largest distance between two group centroids |
| rings | each ring's tie and net |

A missing or unreadable GDS or lvsdb, an extraction that stops or writes no
lvsdb, or an lvsdb without the cell fails the cell. The written layouts in
tests/cases/check_layouts.toml are built by the tiler and then edited, and
they cover a centroid one database unit off (passes) and 1.25 units off
(fails) for each device, a unit missing from each device, a row without end
dummies, a 5 nm gap in a ptap and in an ntap ring, and a ring whose VSS label
is gone.
