# Bias reference

## Design

`beta_ref` is the beta-multiplier reference from which the op-amp draws every
microamp. Two NMOS devices with a size ratio K = 8 share a PMOS mirror, and
Rs sits in the source of the larger one. The unit device is diode connected
on VG, and the PMOS diode on VBP sits on the K device's drain. A third PMOS
branch of twice the core's current feeds the diode MB, which gives VBN, and
two copies of MB stand for the op-amp's tail and output-stage sinks.

The block file designs/beta_ref.toml lists the instances and their nets, and
`havic netlist` writes netlists/beta_ref.spice from it, every primitive as
its own subcircuit with one kit line a unit.

| Instance | Cell | Primitive | Unit | Devices |
|---|---|---|---|---|
| XPAIR | beta_ref_pair | mos_array, centre pattern, dummy ring | nmos 4u / 2u, 2 fingers | A unit device in the centre of 3 x 3, B the K = 8 device around it |
| XPMOS | beta_ref_pmos | current_mirror, dummy ring | pmos 2u / 2u | A diode on VBP 2 units, B to VG 2 units, C to VBN 4 units |
| XRS | beta_ref_rs | rppd_array, series | rppd 1u x 7.8u | Rs, 18 units |
| XMIRROR | beta_ref_mirror | current_mirror, dummy ring | nmos 2u / 3u | A diode MB on VBN 4 units, B to TAIL 4 units, C to SINK 4 units |
| XSTART | beta_ref_start | mos_array, dummy ring | nmos 2u / 3u | A with its gate on KICK pulls VBP down, B with its gate on VBN pulls KICK down |
| XPULL | beta_ref_pull | mos_array, dummy ring | pmos 0.15u / 10u | four devices in series from VDD to KICK, gates on VSS |

MB has the unit and the unit count of the op-amp's design file, which plans
5 uA in it (Sizing of the Miller op-amp), so M5 and M7 mirror it at about
1.25 uA a unit.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and every substrate tie |
| VBN | output | gate voltage of MB, for the op-amp's NMOS sinks |
| TAIL | output | drain of a 4-unit copy of MB, standing for the op-amp's tail sink |
| SINK | output | drain of a 4-unit copy of MB, standing for the op-amp's output-stage sink |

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

## Operating point

The figures come from `signoff sim signoff/opamp.toml bias --schematic --at
temp=-40,27,125` at commit 08de81c. iref is the current into TAIL held at
0.3 V, isink the current into SINK held at vcm, core the unit device's
branch, and idd the block's current from VDD.

| Corner | Temp | iref uA | isink uA | core uA | start-up uA | idd uA | VBN mV |
|---|---|---|---|---|---|---|---|
| tt | -40 | 3.80 | 4.35 | 1.92 | 0.19 | 7.84 | 325 |
| tt | 27 | 4.96 | 5.55 | 2.49 | 0.14 | 10.08 | 310 |
| tt | 125 | 6.96 | 7.57 | 3.47 | 0.13 | 13.95 | 293 |
| ss_wcs | -40 | 3.09 | 3.58 | 1.60 | 0.11 | 6.48 | 356 |
| ss_wcs | 27 | 4.09 | 4.61 | 2.08 | 0.09 | 8.40 | 339 |
| ss_wcs | 125 | 5.78 | 6.33 | 2.91 | 0.08 | 11.67 | 317 |
| ff_bcs | -40 | 4.61 | 5.24 | 2.30 | 0.26 | 9.40 | 295 |
| ff_bcs | 27 | 5.98 | 6.64 | 2.97 | 0.21 | 12.02 | 283 |
| ff_bcs | 125 | 8.39 | 9.08 | 4.16 | 0.20 | 16.71 | 271 |
| sf | -40 | 3.77 | 4.33 | 1.93 | 0.20 | 7.89 | 345 |
| sf | 27 | 4.94 | 5.54 | 2.51 | 0.16 | 10.14 | 330 |
| sf | 125 | 6.93 | 7.55 | 3.49 | 0.13 | 14.01 | 314 |
| fs | -40 | 3.81 | 4.37 | 1.91 | 0.17 | 7.79 | 305 |
| fs | 27 | 4.98 | 5.57 | 2.48 | 0.13 | 10.01 | 290 |
| fs | 125 | 6.98 | 7.60 | 3.46 | 0.13 | 13.89 | 273 |

From tt, 27 C the current grows 1.690 times at ff_bcs, 1.32 V, 125 C and
falls to 0.623 at ss_wcs, 1.08 V, -40 C. Taken one step at a time at tt, the
heat from 27 to 125 C gives 1.40, the supply of 1.32 V 1.03, the bcs
resistor 1.13 and the ff devices 1.04. VBN stays at 271 mV or more, about
twice 4 UT at 125 C.

The copy at vcm carries 8 to 16 % more than the copy at 0.3 V, because of
its larger drain voltage, the kit's NMOS output conductance that DR-6 also
meets. M7 sits at vcm in the follower, so the op-amp's output stage draws
that much more than its design file's 63.75 uA, while M5 near 0.33 V
follows the TAIL copy.

## Budget for the op-amp

With the simulated growth of 1.690 and 5 % for mismatch, the op-amp's
typical total may be at most 150 uA / (1.05 x 1.690) = 84.5 uA, reference
and start-up included. The sized design counts 84.25 uA, and fits.

Counting M7 at the SINK copy's current, which the design file does not, the
op-amp with this reference would draw about 149 uA at ff_bcs, 125 C before
mismatch, from the table above (16.7 uA here, 2 x 8.39 uA in M5 and
12.75 x 9.08 uA in M7). That leaves no room for the 1.8 % sigma below, so
the op-amp's schematic work must take current out of M7 or raise its
output resistance. The supply rows are judged on the whole block.

The sizing engine still holds the architecture's planning scales of 0.6 at
ss_wcs, -40 C and 1.66 at ff_bcs, 125 C, and 1 elsewhere, where the
simulation gives 0.623, 1.690 and, at ss_wcs, 125 C, 1.164.

## Window

`havic window` derives the window of the iref rows from the sized op-amp.
The least current at a temperature is 5 uA times the least bias scale with
which the engine's model keeps the op-amp's 20 MHz row at every corner. The
most is the current at which the op-amp as sized, at 16.85 uA of supply for
each microamp of iref, draws the 150 uA of the supply row. The slow corner
with wcs passives sets the least at every temperature, and the least grows
with temperature because gm/Id falls as the silicon heats.

| Temperature | Least scale | Least uA | Most uA | Least simulated uA | Greatest simulated uA |
|---|---|---|---|---|---|
| -40 C | 0.5315 | 2.66 | 8.90 | 3.09 | 4.61 |
| 27 C | 0.7080 | 3.54 | 8.90 | 4.09 | 5.98 |
| 125 C | 1.0141 | 5.08 | 8.90 | 5.78 | 8.39 |

The rows beta_ref_current_cold, beta_ref_current_room and
beta_ref_current_hot hold these windows at every corner.

## Mismatch

We ran 300 fixed-seed mismatch samples at each end of the window, with
`signoff sim signoff/opamp.toml bias --schematic --samples 300` at ff_bcs,
125 C and at ss_wcs, -40 C, on the design of commit af47aae.

| Corner | Nominal uA | Sigma uA | Sigma % | Extreme of 300 | Bound | Margin from nominal |
|---|---|---|---|---|---|---|
| ff_bcs, 125 C | 8.39 | 0.153 | 1.8 | 8.86 | most 8.90 | 3.3 sigma |
| ss_wcs, -40 C | 3.09 | 0.121 | 3.9 | 2.76 | least 2.66 | 3.6 sigma |

The length of the Rs unit sets where the nominal current falls in the
window. We chose 7.8 um between 8 um and 7.75 um, which would each leave
2.9 sigma at one end, the low end for 8 um and the high end for 7.75 um,
from nominal runs at those lengths and the sigmas above. At 7.8 um both ends
keep about the same margin. The rows beta_ref_current_cold_mismatch and
beta_ref_current_hot_mismatch each run 30 fixed-seed samples at these two
points, and every sample must hold.

## Start

The bias_start bench releases the reference from the zero-current state and
ramps its supply from 0 V, and prints the longer of the two times to within
2 % of the live current. `signoff sim signoff/opamp.toml bias_start
--schematic --at temp=-40,27,125` on the design of commit af47aae gave 0.096 to 0.124 us at
every corner and temperature, set each time by the release. The row
beta_ref_start allows 2 us.

We ran the same command on a copy with the fault startup_removed applied,
which leaves XSTART and XPULL out.

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | dead, voided | starts by leakage, 4.94 us | 0.35 us |
| ss_wcs | dead, voided | dead, voided | 0.67 us |
| ff_bcs | dead, voided | starts by leakage, 1.40 us | 0.22 us |
| sf | dead, voided | starts by leakage, 7.39 us | 0.40 us |
| fs | dead, voided | starts by leakage, 3.29 us | 0.31 us |

The zero-current state holds for the whole 12 us run at every corner at
-40 C and at ss_wcs, 27 C, and the fault fails the row at each of them. At
27 C the junction leakage starts the other corners, after 1.4 to 7.4 us,
and at 125 C within 0.7 us, so there the zero-current state does not
persist. The fault passes the 2 us row at ff_bcs, 27 C and at every corner at
125 C. The power-up ramp alone starts the reference without its branch at
every corner, after up to 5.4 us at ss_wcs, -40 C, which is why the release
case is there (DR-2).

## Not covered

- The block is not laid out. Every row holds the schematic, and each row's
  own item waits for the layout in signoff/pending.
- The bias bench reads the start-up and core currents from devices by their
  schematic names, which an extracted netlist renumbers.
- Mismatch samples were run only at the two window ends, and the start row
  runs without mismatch.
- The TAIL and SINK copies draw about 10 uA at tt from whatever holds their
  drains. How miller_opamp uses them is left to its schematic work.
