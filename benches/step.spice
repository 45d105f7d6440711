miller_opamp unity follower, steps of vstep around vcm rising and falling

* FOLLOWER
* The rising edge starts at 50 ns and the falling edge at 550 ns, each
* 1 ns long and followed by a window of 500 ns
VDD vdd 0 {vdd}
VIN inp 0 pwl(0 {vcm-vstep/2} 50n {vcm-vstep/2} 51n {vcm+vstep/2} 550n {vcm+vstep/2} 551n {vcm-vstep/2} 1050n {vcm-vstep/2})
XDUT vdd 0 inp out out miller_opamp
CLOAD out 0 {cload}
.csparam vstep={vstep}

.control
* Steps of at most 0.5 ns, then OUT on a fixed 0.1 ns grid, so that the
* slope between neighbouring points reads the slew without the tiny steps
* that ngspice takes at the edges' corners. The grid comes from linearize,
* because option interp returned a corrupted OUT once the largest step
* exceeded the print step. Against steps of 0.1 ns the figures moved by
* under 0.3 % at tt, 27 C, in a quarter of the time.
tran 0.1n 1050n 0 0.5n
linearize v(out)

* SETTLING BAND
* A 20 MHz follower with 20 degrees of phase margin settles to 1 % in
* about 200 ns. An edge counts as settled only when OUT has stayed inside
* the band for the last 200 ns of its window, so settling times up to
* 300 ns are measured and a longer one voids the edge. The final value is
* OUT at the end of the window, which means nothing on an edge that has
* not settled, so such an edge prints no overshoot either.
let band = 0.01*vstep
let rise_ok = 0
let fall_ok = 0

* RISING EDGE
* Points outside the window are moved 10 V out of the way of vecmax and vecmin
meas tran rise_final find v(out) at=550n
let rise_window = (time ge 50n) and (time le 550n)
let rise_peak = vecmax(v(out)*rise_window - 10*(1 - rise_window))
if rise_peak lt rise_final
  let rise_peak = rise_final
end
let rise_distance = abs(v(out) - rise_final) - band
let rise_outside = vecmax(rise_distance*rise_window - 10*(1 - rise_window))
if rise_outside gt 0
  meas tran rise_settled when rise_distance=0 cross=last from=50n to=550n
  if rise_settled lt 350n
    let settle_rise_ns = (rise_settled - 50n)*1e9
    let overshoot_rise_pct = 100*(rise_peak - rise_final)/vstep
    let rise_ok = 1
  else
    echo "step: OUT leaves the 1 % band within 200 ns of the end of the rising window, so the edge has not settled"
  end
else
  echo "step: OUT never moves 1 % of vstep away from its final value on the rising edge"
end

* FALLING EDGE
meas tran fall_final find v(out) at=1050n
let fall_window = (time ge 550n) and (time le 1050n)
let fall_trough = vecmin(v(out)*fall_window + 10*(1 - fall_window))
if fall_trough gt fall_final
  let fall_trough = fall_final
end
let fall_distance = abs(v(out) - fall_final) - band
let fall_outside = vecmax(fall_distance*fall_window - 10*(1 - fall_window))
if fall_outside gt 0
  meas tran fall_settled when fall_distance=0 cross=last from=550n to=1050n
  if fall_settled lt 850n
    let settle_fall_ns = (fall_settled - 550n)*1e9
    let overshoot_fall_pct = 100*(fall_final - fall_trough)/vstep
    let fall_ok = 1
  else
    echo "step: OUT leaves the 1 % band within 200 ns of the end of the falling window, so the edge has not settled"
  end
else
  echo "step: OUT never moves 1 % of vstep away from its final value on the falling edge"
end

* SLEW
* Slope between neighbouring points, each slope counted in the window
* where its later point lies
let points = length(time)
let last = points - 1
let before = points - 2
let level = v(out)
let slope = (level[1,$&last] - level[0,$&before])/(time[1,$&last] - time[0,$&before])
let slope_time = time[1,$&last]
let rise_slopes = (slope_time gt 50n) and (slope_time le 550n)
let fall_slopes = (slope_time gt 550n) and (slope_time le 1050n)
let slew_rise_vus = vecmax(abs(slope)*rise_slopes)/1e6
let slew_fall_vus = vecmax(abs(slope)*fall_slopes)/1e6

* FIGURES
if rise_ok and fall_ok
  let overshoot_pct = overshoot_rise_pct
  if overshoot_fall_pct gt overshoot_pct
    let overshoot_pct = overshoot_fall_pct
  end
  let settle_ns = settle_rise_ns
  if settle_fall_ns gt settle_ns
    let settle_ns = settle_fall_ns
  end
  print overshoot_pct
  print settle_ns
end
if rise_ok
  print overshoot_rise_pct
  print settle_rise_ns
end
if fall_ok
  print overshoot_fall_pct
  print settle_fall_ns
end
print slew_rise_vus
print slew_fall_vus
.endc
.end
