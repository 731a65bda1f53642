asaph-sense demodulator gain bench
* ----------------------------------------------------------------------------
* demod.sp -- demodulated output for a 5 fF step
* ----------------------------------------------------------------------------
*
* Two runs from a real reset, at 0 and 5 fF, each holding a second frame's
* hold and reset. Each level is the filtered output averaged over one whole
* frame of 24 carrier periods, the hold included, once the low-pass has
* settled, as a converter after the front end sees it. Vc is half the swing
* of PM between its plateaus, and Cfb is measured on a spare feedback cell by
* a charge step, so the figure is judged against the corner's own values.
* The value that the low-pass holds through the second hold is compared
* with the mean of the carrier periods before it.

.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  {ibias}
.param ibias = 10u

* controls, front end and sensor
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls frame=24
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
.param delta = 0
xsen   PM SP SN 0 sensor dc={delta} brownian=0

* clock and sensor for the measures below
.csparam period = {clk_period}
.csparam duty   = {clk_duty}
.csparam stator = {sensor_stator * stator_scale}
.csparam scale  = {stator_scale}

* Cfb probe: 100 mV step on one plate, charge into the other
xcfb   FSP FSN FOP FON 0 0 FVOCM VDD 0 feedback
VFSP   FSP    0      pwl(0 0.35 1u 0.35 1.01u 0.45)
VFSN   FSN    0      0.35
VFOP   FOP    0      0.35
VFON   FON    0      0.35
VFOCM  FVOCM  0      0.35

.control
set num_threads=1

foreach delta 0 5
  alterparam delta = $delta
  reset
  save v(PM) v(SP) v(SN) v(VOP) v(VON) v(xafe.xcore.vocm) i(VFON)
  let stop = 33 * period
  tran 0.5n $&stop 0 10n
  let vout = v(VOP) - v(VON)
  let cm = (v(SP) + v(SN)) / 2 - v(xafe.xcore.vocm)
  let out_avg = 1e9
  let carrier_avg = 1e9
  let held = 1e9
  let pm_high = 1e9
  let pm_low = 1e9
  let cfb_charge = 1e9
  let ripple_max = 1e9
  let ripple_min = 1e9
  let out_from = 9 * period
  let hold_from = 24 * period + 20n
  let hold_to = 27 * period - 20n
  let last_from = 20 * period
  let last_to = 24 * period
  let high_from = (11 + 0.2 * duty) * period
  let high_to = (11 + 0.8 * duty) * period
  let low_from = (11 + duty + 0.2 * (1 - duty)) * period
  let low_to = (11 + duty + 0.8 * (1 - duty)) * period
  meas tran out_avg avg vout from=$&out_from to=$&stop
  meas tran carrier_avg avg vout from=$&out_from to=$&last_to
  meas tran held avg vout from=$&hold_from to=$&hold_to
  meas tran ripple_max max vout from=$&last_from to=$&last_to
  meas tran ripple_min min vout from=$&last_from to=$&last_to
  meas tran pm_high avg v(PM) from=$&high_from to=$&high_to
  meas tran pm_low avg v(PM) from=$&low_from to=$&low_to
  meas tran cfb_charge integ i(VFON) from=0.9u to=1.5u
  if out_avg > 1e8 or carrier_avg > 1e8 or held > 1e8 or pm_high > 1e8 or pm_low > 1e8 or cfb_charge > 1e8
    echo "Error: a measure of the $delta fF run found nothing"
  end
  if ripple_max > 1e8 or ripple_min > 1e8
    echo "Error: no carrier ripple was measured in the $delta fF run"
  end

  * settled input common mode, 20 ns before each PM edge
  * The level of each half period is judged, not the spike of about 1 ns
  * that the edge itself puts on the inputs.
  let cm_max = -1e9
  let cm_min = 1e9
  let half = 0
  while half < 20
    let sample = (floor(half / 2) + 3 + duty * (half % 2)) * period - 20n
    let level = 1e9
    meas tran level find cm at=$&sample
    if level > 1e8
      echo "Error: no input common mode at $&sample s in the $delta fF run"
    end
    let cm_max = (cm_max + level + abs(cm_max - level)) / 2
    let cm_min = (cm_min + level - abs(cm_min - level)) / 2
    let half = half + 1
  end
  set run_$delta = $curplot
end

let vc = (pm_high - pm_low) / 2
let cfb = abs(cfb_charge) / 0.1
let cfb_ff = cfb * 1e15
let ideal_mv = 1000 * vc * 5e-15 / cfb
let step_mv = 1000 * (out_avg - {$run_0}.out_avg)
let gain_pct = 100 * step_mv / ideal_mv
let carrier_step_mv = 1000 * (carrier_avg - {$run_0}.carrier_avg)

* held value against the mean of the carrier periods, the worse run
let held_error_0 = abs(1000 * ({$run_0}.held - {$run_0}.carrier_avg))
let held_error_5 = abs(1000 * (held - carrier_avg))
let held_error_pct = 50 * (held_error_0 + held_error_5 + abs(held_error_0 - held_error_5)) / ideal_mv
let ripple_mv = 1000 * (ripple_max - ripple_min)
let vc_mv = 1000 * vc
let cm_max_0 = {$run_0}.cm_max
let cm_min_0 = {$run_0}.cm_min
let cm_max_mv = 500 * (cm_max + cm_max_0 + abs(cm_max - cm_max_0))
let cm_min_mv = 500 * (cm_min + cm_min_0 - abs(cm_min - cm_min_0))
print vc_mv cfb_ff ideal_mv step_mv gain_pct carrier_step_mv held_error_pct ripple_mv
print cm_max_mv cm_min_mv

* settled input common mode within the input range of the plan's rule 3,
* VOCM - dVcm - 30 mV to VOCM + 30 mV
* With the stators off nominal the rows on the level judge the top end, so
* those runs print their figure rather than stop.
let range_low_mv = -1000 * vc * 2 * stator / (2 * stator + 220e-15) - 30
if cm_max_mv > 30 and abs(scale - 1) < 1e-6
  echo "Error: input common mode rises $&cm_max_mv mV above VOCM, beyond 30 mV"
end
if cm_min_mv < range_low_mv
  echo "Error: input common mode falls $&cm_min_mv mV below VOCM, beyond $&range_low_mv mV"
end
.endc

.end
