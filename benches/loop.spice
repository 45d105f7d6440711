miller_opamp loop gain in unity feedback by Middlebrook's double injection

* FOLLOWER
VDD vdd 0 {vdd}
VCM inp 0 {vcm}
XDUT vdd 0 inp inn out miller_opamp
CLOAD out 0 {cload}

* LOOP PROBE
* Both sources are zero at DC, so the operating point is the closed loop's
VPROBE inn out dc 0 ac 0
IPROBE 0 out dc 0 ac 0

.control
set units=degrees

* VOLTAGE INJECTION
alter vprobe acmag=1
ac dec 100 0.1 10g
set voltage_run = $curplot

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 0.1 10g

* LOOP GAIN
* Signs are chosen so that negative feedback has a loop gain of phase 0 at
* DC. tv is -v(out)/v(inn) under voltage injection. Under current injection
* of 1 A into OUT, i(vprobe) is the current that the INN side returns,
* so the current ratio is ti = -(1 + i)/i. Middlebrook's general formula
* (tv ti - 1)/(tv + ti + 2) is written here multiplied through by i, which
* stays finite when the INN side draws no current.
let tv = -{$voltage_run}.v(out)/{$voltage_run}.v(inn)
let iv = i(vprobe)
let loop = (tv*(1 + iv) + iv)/(1 - iv - tv*iv)
let loop_db = db(loop)
let loop_phase = cph(loop)

* ZERO DB CROSSINGS
let above = loop_db ge 0
let points = length(above)
let last = points - 1
let before = points - 2
let flips = abs(above[1,$&last] - above[0,$&before])
let crossings = mean(flips)*length(flips)

* FIGURES
* cph unwraps the phase from its value at 0.1 Hz, which must lie within
* 90 degrees of 0, or the loop gain has the wrong sign and the margin
* would read 180 degrees off. With several crossings, ugf_mhz is the last
* (highest) and pm_deg the least margin over all of them.
if abs(loop_phase[0]) ge 90
  echo "loop: the loop gain at 0.1 Hz is more than 90 degrees from 0, so the feedback is not negative and no figure is printed"
else
  if crossings lt 1 or loop_db[$&last] ge 0
    echo "loop: the loop gain does not fall through 0 dB below 10 GHz, so no figure is printed"
  else
    meas ac loop_db_at_1hz find loop_db at=1
    meas ac loop_crossing_hz when loop_db=0 cross=last
    meas ac loop_crossing_phase_1 find loop_phase when loop_db=0 cross=1
    let margin = loop_crossing_phase_1 + 180
    let crossing = 2
    while crossing le crossings
      meas ac loop_crossing_phase_$&crossing find loop_phase when loop_db=0 cross=$&crossing
      let phase_here = loop_crossing_phase_$&crossing
      if phase_here + 180 lt margin
        let margin = phase_here + 180
      end
      let crossing = crossing + 1
    end
    let dc_gain_db = loop_db_at_1hz
    let ugf_mhz = loop_crossing_hz/1e6
    let pm_deg = margin
    print dc_gain_db
    print ugf_mhz
    print pm_deg
  end
end
.endc
.end
