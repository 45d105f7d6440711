beta_ref start-up from a ramped supply and from release of the zero-current state

* LIVE REFERENCE
* Guided to the live state for the values that both starts must reach
VDDLIVE vdd_live 0 {vdd}
VTAILLIVE tail_live 0 0.3
VSINKLIVE sink_live 0 {vcm}
XLIVE vdd_live 0 0 vbn_live vbc_live tail_live sink_live beta_ref
.nodeset v(xlive.vbp)={vdd-0.55} v(vbn_live)=0.3

* RAMPED SUPPLY
* VDD rises from 0 V to vdd in 1 us with every node at 0 V at the start.
* The holding sources of TAIL and SINK rise with it in proportion, so that
* they start at 0 V too and never stand above the rising supply.
VDDRAMP vdd_ramp 0 pwl(0 0 1u {vdd})
VTAILRAMP tail_ramp 0 pwl(0 0 1u 0.3)
VSINKRAMP sink_ramp 0 pwl(0 0 1u {vcm})
XRAMP vdd_ramp 0 0 vbn_ramp vbc_ramp tail_ramp sink_ramp beta_ref

* RELEASE
* Without uic the initial operating point holds VBP at VDD and VBN and VBC
* at 0 V and solves every other node for that state, and t = 0 releases them
VDDRELEASE vdd_release 0 {vdd}
VTAILRELEASE tail_release 0 0.3
VSINKRELEASE sink_release 0 {vcm}
XRELEASE vdd_release 0 0 vbn_release vbc_release tail_release sink_release beta_ref
.ic v(xrelease.vbp)={vdd} v(vbn_release)=0 v(vbc_release)=0

.control
* LIVE VALUES
op
set live_run = $curplot

* STARTS
* The run lasts 7 us and a case counts only when its current has stayed
* inside the window for the last 2 us, so starts up to 4 us after the ramp
* and 5 us after the release are measured, still well past the 2 us limit.
* The run is that short because sign-off runs the bench at 21 points on the
* cell and at 21 more under the fault startup_removed.
*
* The step is at most 2 ns, because the release of an interim netlist of
* the cell at tt entered the window at 75 ns with a 10 ns step, 102 ns with
* 5 ns, 108 ns with 2 ns and 109 ns with 1 ns.
*
* Gear integration, because with the trapezoidal rule the TAIL source's
* current rang by 13 % from step to step after the release, until the next
* breakpoint
option method=gear
tran 2n 7u 0 2n

* WINDOW
* A live current less than ten times that of the held zero-current state
* means that the live operating point is dead too, and then no start is
* judged (DR-9). The held state of the interim netlist leaks 107 nA into
* TAIL at ff_bcs, 125 C, a 76th of its live current there.
let live_iref = -{$live_run}.i(vtaillive)
let live_vbn = {$live_run}.v(vbn_live)
let live_idd = -{$live_run}.i(vddlive)
let band = 0.02*live_iref
let points = length(time)
let last = points - 1
let hold = time ge 5u
let release_iref = -i(vtailrelease)
let live_ok = 1
if live_iref lt 10*abs(release_iref[0])
  echo "bias_start: the live reference current is less than ten times that of the held zero-current state, so neither start is judged"
  let live_ok = 0
end

* CASES
* A case counts only when its current starts outside the window and stays
* inside it for the last 2 us, and its VBN and supply current end within
* 10 mV and 5 % of the live values, so that a reference held near zero
* never counts. Points before the hold are moved 1 A out of the way of
* vecmax.
let ramp_ok = 0
let ramp_distance = abs(-i(vtailramp) - live_iref) - band
let ramp_held = vecmax(ramp_distance*hold - (1 - hold))
let ramp_vbn_off = abs(v(vbn_ramp)[$&last] - live_vbn)
let ramp_idd_off = abs(-i(vddramp)[$&last] - live_idd)/live_idd
if live_ok
  if ramp_distance[0] le 0
    echo "bias_start: the ramped case starts inside the window, so no start is measured"
  else
    if ramp_held ge 0
      echo "bias_start: the ramped case is outside the window within 2 us of the end"
    else
      if ramp_vbn_off gt 10m or ramp_idd_off gt 0.05
        echo "bias_start: the ramped case ends with VBN or the supply current away from the live value"
      else
        meas tran ramp_entry when ramp_distance=0 cross=last
        let ramp_ok = 1
      end
    end
  end
end

let release_ok = 0
let release_distance = abs(release_iref - live_iref) - band
let release_held = vecmax(release_distance*hold - (1 - hold))
let release_vbn_off = abs(v(vbn_release)[$&last] - live_vbn)
let release_idd_off = abs(-i(vddrelease)[$&last] - live_idd)/live_idd
if live_ok
  if release_distance[0] le 0
    echo "bias_start: the released case starts inside the window, so no start is measured"
  else
    if release_held ge 0
      echo "bias_start: the released case is outside the window within 2 us of the end"
    else
      if release_vbn_off gt 10m or release_idd_off gt 0.05
        echo "bias_start: the released case ends with VBN or the supply current away from the live value"
      else
        meas tran release_entry when release_distance=0 cross=last
        let release_ok = 1
      end
    end
  end
end

* FIGURES
if ramp_ok
  let start_ramp_us = (ramp_entry - 1u)*1e6
  if start_ramp_us lt 0
    let start_ramp_us = 0
  end
  print start_ramp_us
end
if release_ok
  let start_release_us = release_entry*1e6
  print start_release_us
end
if ramp_ok and release_ok
  let start_us = start_ramp_us
  if start_release_us gt start_us
    let start_us = start_release_us
  end
  print start_us
end
let live_iref_ua = live_iref*1e6
let live_vbn_mv = live_vbn*1000
let live_idd_ua = live_idd*1e6
print live_iref_ua
print live_vbn_mv
print live_idd_ua
.endc
.end
