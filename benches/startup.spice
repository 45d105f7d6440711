miller_opamp unity follower started from a ramped supply and from release of the reference's zero-current state

* LIVE FOLLOWER
* Guided to the live state for the values that both starts must reach
VDDLIVE vdd_live 0 {vdd}
VINLIVE inp_live 0 {vcm}
XLIVE vdd_live 0 inp_live out_live out_live miller_opamp
CLOADLIVE out_live 0 {cload}
.nodeset v(xlive.xref.vbp)={vdd-0.55} v(xlive.vbn)=0.3

* RAMPED SUPPLY
* VDD rises from 0 V to vdd in 1 us with every node at 0 V at the start.
* INP's source rises with it in proportion, so that it starts at 0 V too
* and never stands above the rising supply.
VDDRAMP vdd_ramp 0 pwl(0 0 1u {vdd})
VINRAMP inp_ramp 0 pwl(0 0 1u {vcm})
XRAMP vdd_ramp 0 inp_ramp out_ramp out_ramp miller_opamp
CLOADRAMP out_ramp 0 {cload}

* RELEASE
* Without uic the initial operating point holds VBP at VDD, VBN, VBC and
* OUT at 0 V and solves every other node for that state, and t = 0
* releases them
VDDRELEASE vdd_release 0 {vdd}
VINRELEASE inp_release 0 {vcm}
XRELEASE vdd_release 0 inp_release out_release out_release miller_opamp
CLOADRELEASE out_release 0 {cload}
.ic v(xrelease.xref.vbp)={vdd} v(xrelease.vbn)=0 v(xrelease.vbc)=0 v(out_release)=0
.csparam vcm={vcm}

* HOLD
* A corner at 12 us puts a time point at the start of the hold, where OUT
* must already be inside the window
VHOLD hold_start 0 pwl(0 0 12u 0 14u 1)

.control
* STARTS
* The run lasts 14 us and a case counts only when OUT has stayed inside
* the window for the last 2 us, so starts up to 11 us after the ramp and
* 12 us after the release are measured. The live follower sits at its
* operating point throughout, so its values are read at the first point.
*
* Steps of at most 50 ns keep a run at tt near 14 s on one core. Halving
* them moved no figure of the block by more than 4 ns at any of the 21
* points, and none of the block without its start-up branch by more than
* 24 ns, whose ramp at ss_wcs, -40 C settles at 7.537 us and 7.551 us.
* With steps of 100 ns that ramp stopped at 8.3 us on a time step too small.
*
* Gear integration, because with the trapezoidal rule at these steps OUT of
* the released case at tt rang and entered the window at 130 ns. Steps of
* at most 0.2 ns put the entry at 34 ns with either method, and Gear at
* 50 ns steps at 23 ns.
save v(out_ramp) v(out_release) v(xlive.vbn) v(xramp.vbn) v(xrelease.vbn)
save i(vddlive) i(vddramp) i(vddrelease)
option method=gear
tran 50n 14u 0 50n
let judged = $sim_status eq 0
if judged
  let live_vbn = v(xlive.vbn)[0]
  let live_idd = -i(vddlive)[0]
  let live_vbn_mv = live_vbn*1000
  let live_idd_ua = live_idd*1e6
  print live_vbn_mv
  print live_idd_ua
else
  echo "startup: the transient failed, so no start is judged"
end

* CASES
* A case counts only when OUT starts outside the window, stays inside it
* for the last 2 us, and its VBN and supply current end within 20 mV and
* 20 % of the live values, so that a reference held near zero never counts
* (DR-9). A live follower caught in the zero-current state voids the
* ramped case, which starts without the start-up branch (architecture,
* Bias reference).
*
* The tolerances are wide because each instance draws its own mismatch.
* Over 10 samples at ss_wcs and ff_bcs, -40 and 125 C the cases ended up to
* 4.3 mV and 8.5 % from the live follower, while the zero-current state
* lies 270 mV or more and nearly 100 % away.
*
* Points before the hold are moved 1 V out of the way of vecmax, and a
* failed measure leaves its time at -1.
let ramp_ok = 0
let release_ok = 0
if judged
  let band = 10m
  let points = length(time)
  let last = points - 1
  let hold = time ge 12u

  let ramp_distance = abs(v(out_ramp) - vcm) - band
  let ramp_held = vecmax(ramp_distance*hold - (1 - hold))
  let ramp_vbn_off = abs(v(xramp.vbn)[$&last] - live_vbn)
  let ramp_idd_off = abs(-i(vddramp)[$&last] - live_idd)/live_idd
  let ramp_exit = -1
  if ramp_distance[0] le 0
    echo "startup: OUT of the ramped case starts inside the window, so no start is measured"
  else
    if ramp_held ge 0
      echo "startup: OUT of the ramped case is outside the window within 2 us of the end"
    else
      if ramp_vbn_off gt 20m or ramp_idd_off gt 0.2
        echo "startup: the ramped case ends with VBN or the supply current away from the live value"
      else
        meas tran ramp_exit when ramp_distance=0 cross=last
        if ramp_exit ge 0
          let ramp_ok = 1
        else
          echo "startup: the exit measure of the ramped case failed"
        end
      end
    end
  end

  let release_distance = abs(v(out_release) - vcm) - band
  let release_held = vecmax(release_distance*hold - (1 - hold))
  let release_vbn_off = abs(v(xrelease.vbn)[$&last] - live_vbn)
  let release_idd_off = abs(-i(vddrelease)[$&last] - live_idd)/live_idd
  let release_exit = -1
  if release_distance[0] le 0
    echo "startup: OUT of the released case starts inside the window, so no start is measured"
  else
    if release_held ge 0
      echo "startup: OUT of the released case is outside the window within 2 us of the end"
    else
      if release_vbn_off gt 20m or release_idd_off gt 0.2
        echo "startup: the released case ends with VBN or the supply current away from the live value"
      else
        meas tran release_exit when release_distance=0 cross=last
        if release_exit ge 0
          let release_ok = 1
        else
          echo "startup: the exit measure of the released case failed"
        end
      end
    end
  end
end

* FIGURES
if ramp_ok
  let settle_ramp_us = (ramp_exit - 1u)*1e6
  if settle_ramp_us lt 0
    let settle_ramp_us = 0
  end
  print settle_ramp_us
end
if release_ok
  let settle_release_us = release_exit*1e6
  print settle_release_us
end
if ramp_ok and release_ok
  let settle_us = settle_ramp_us
  if settle_release_us gt settle_us
    let settle_us = settle_release_us
  end
  print settle_us
end
.endc
.end
