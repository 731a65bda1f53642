asaph-sense settling bench
* ----------------------------------------------------------------------------
* settle.sp -- worst settling over every carrier edge after a reset
* ----------------------------------------------------------------------------
*
* One real reset, then ten carrier cycles with the sensor at +5 fF. At the
* falling carrier edge of 6.5 us the sensor steps to -5 fF, so the demodulator
* load swings hardest in the cycles after it. Every PM edge from the end of
* the mid-supply park at 3 us to the end of the run is judged: the time from
* the edge until the differential output stays within 0.1 % of its step, the
* step being taken from the level before the edge to the level 5 ns before
* the next one. The first edge leaves the park, so it is found at three
* quarters of the supply rather than at half.

.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

.param car_delay = 0

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  {ibias}
.param ibias = 10u

* controls, front end and sensor
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls delay={car_delay}
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
VDC    DC     0      pwl(0 5 {6.5u + car_delay} 5 {6.502u + car_delay} -5)
xsen   PM SP SN DC 0 sensor_moving brownian=0

.control
set num_threads=1
save v(vsup) v(PM) v(SP) v(SN) v(OUTP) v(OUTN) v(xafe.xcore.vocm)
tran 0.2n 10.6u 0 0.5n
let vd = v(OUTP) - v(OUTN)
let vcm_in = (v(SP) + v(SN)) / 2 - v(xafe.xcore.vocm)
let half = v(vsup)[0] / 2
let period = 1u
let failed = 0

* every PM edge, 3 us to 10 us
let settle_ns = 0
let worst_edge_us = 0
let creep_uv = 0
let edge = 0
while edge < 15
  let nominal = 3u + edge * period / 2
  let window_start = nominal - 20n
  let window_end = nominal + 20n
  let edge_time = -1
  let threshold = half
  if edge = 0
    let threshold = 1.5 * half
  end
  if edge % 2 = 0
    meas tran edge_time when v(PM)=threshold rise=1 from=$&window_start to=$&window_end
  else
    meas tran edge_time when v(PM)=threshold fall=1 from=$&window_start to=$&window_end
  end
  if edge_time < 0
    echo "Error: PM edge near $&nominal s not found"
    let failed = 1
    break
  end

  let before_at = edge_time - 2n
  let final_at = nominal + period / 2 - 5n
  let creep_at = edge_time + 100n
  let before = -1e3
  let final = -1e3
  let at_100ns = -1e3
  meas tran before find vd at=$&before_at
  meas tran final find vd at=$&final_at
  meas tran at_100ns find vd at=$&creep_at
  if (before < -100) | (final < -100) | (at_100ns < -100)
    echo "Error: output level around the edge at $&edge_time s not measured"
    let failed = 1
    break
  end

  let band = 1e-3 * abs(final - before)
  let error = abs(vd - final)
  let last_out = -1
  meas tran last_out when error=band cross=last from=$&edge_time to=$&final_at
  if last_out < 0
    echo "Error: no settling crossing after the edge at $&edge_time s"
    let failed = 1
    break
  end

  let settle_edge_ns = (last_out - edge_time) * 1e9
  let creep_edge_uv = 1e6 * abs(final - at_100ns)
  echo "edge $&edge at $&edge_time s: settles in $&settle_edge_ns ns, step $&before to $&final V, creep $&creep_edge_uv uV"
  if settle_edge_ns > settle_ns
    let settle_ns = settle_edge_ns
    let worst_edge_us = edge_time * 1e6
  end
  if creep_edge_uv > creep_uv
    let creep_uv = creep_edge_uv
  end
  let edge = edge + 1
end

* reference during the reset, input common mode after it
let vocm_min = -1
let cm_high = -1e3
meas tran vocm_min min v(xafe.xcore.vocm) from=0.5u to=2u
meas tran cm_high find vcm_in at=2.4u
if (vocm_min < 0) | (cm_high < -100)
  echo "Error: reset measures failed"
  let failed = 1
end
let vocm_min_mv = 1000 * vocm_min
let cm_high_mv = 1000 * cm_high

if failed = 0
  print settle_ns worst_edge_us creep_uv
  print cm_high_mv vocm_min_mv
end
.endc

.end
