asaph-sense model parameters of the charge amplifier
* ----------------------------------------------------------------------------
* model_amp.sp -- charge amplifier step, time constant and offset
* ----------------------------------------------------------------------------
*
* The front end with the bench sensor, one reset as the sequencer makes it,
* then the first PM fall at 2.5 us with the demodulator already running, so
* the amplifier carries its sensor, feedback and demodulator load. Two runs,
* at 0 and 5 fF. The differential output is read before the edge and at the
* end of the half period, and so is the input common mode, which the
* carrier's uncancelled charge moves. The time from 63.2 % to 86.5 % of the
* step is one closed-loop time constant.

.include spice/afe.spice
.include spice/sensor.spice
.options num_threads=1 method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls: clamp, reset, one carrier fall, demodulator from 2.2 us
VCAR   car0   0      pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
VDEM   dem0   0      pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
VRST   rst0   0      pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0)
VCLP   clp0   0      pwl(0 {vdd} 1u {vdd} 1.001u 0)
VDEN   den0   0      pwl(0 0 2.2u 0 2.201u {vdd})
RCAR   car0   CAR    1k
RDEM   dem0   DEM    1k
RRST   rst0   RST    1k
RCLP   clp0   CLP    1k
RDEN   den0   DEN    1k
RTDP   TDP    0      1k
RTDN   TDN    0      1k

* front end and sensor
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
.param delta = 0
xsen   PM SP SN 0 sensor dc={delta} brownian=0

.control
set num_threads=1
let failed = 0

foreach delta 0 5
  alterparam delta = $delta
  reset
  save v(PM) v(SP) v(SN) v(OUTP) v(OUTN) v(xafe.xcore.vocm)
  tran 0.2n 2.995u 0 1n
  let vd = v(OUTP) - v(OUTN)
  let vcm = (v(SP) + v(SN)) / 2
  let vd_high = 1e9
  let vd_low = 1e9
  let pm_high = 1e9
  let pm_low = 1e9
  let vocm = 1e9
  let vcm_high = 1e9
  let vcm_low = 1e9
  meas tran vd_high avg vd from=2.40u to=2.49u
  meas tran vd_low avg vd from=2.95u to=2.99u
  meas tran pm_high avg v(PM) from=2.3u to=2.45u
  meas tran pm_low avg v(PM) from=2.8u to=2.95u
  meas tran vocm avg v(xafe.xcore.vocm) from=2.3u to=2.45u
  meas tran vcm_high avg vcm from=2.40u to=2.49u
  meas tran vcm_low avg vcm from=2.95u to=2.99u
  if vd_high > 1e8 or vd_low > 1e8 or pm_high > 1e8 or pm_low > 1e8 or vocm > 1e8 or vcm_high > 1e8 or vcm_low > 1e8
    echo "Error: a measure of the $delta fF run found nothing"
    let failed = 1
  end
  set run_$delta = $curplot
end

* closed-loop time constant on the 5 fF step
let step = vd_low - vd_high
let level_one = vd_high + 0.632121 * step
let level_two = vd_high + 0.864665 * step
let t_one = 1e9
let t_two = 1e9
meas tran t_one when vd=level_one cross=1 from=2.5u
meas tran t_two when vd=level_two cross=1 from=2.5u
if t_one > 1e8 or t_two > 1e8
  echo "Error: time constant measures failed"
  let failed = 1
end

let tau_ns = 1e9 * (t_two - t_one)
let step_5_mv = 1000 * step
let step_0_mv = 1000 * ({$run_0}.vd_low - {$run_0}.vd_high)
let pm_step_v = pm_low - pm_high
let cm_step_v = vcm_low - vcm_high
let delta_ff = $delta
let vocm_v = vocm
if failed = 0
  print delta_ff step_0_mv step_5_mv pm_step_v cm_step_v tau_ns vocm_v
end
.endc

.end
