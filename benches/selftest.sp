asaph-sense self-test bench
* ----------------------------------------------------------------------------
* selftest.sp -- self-test step from the test plates
* ----------------------------------------------------------------------------
*
* Two runs from a real reset, each holding a second frame's hold and reset.
* In the first the positive test plate is enabled from the start, in the
* second the negative plate, and each keeps its plate for both frames. The
* sequencer alternates the plates frame by frame, so the level here is the
* settled one that a tester reads from the last cycles of a self-test frame
* (asaph-sense datasheet, section 3.3). Each level is the filtered output
* averaged over one whole frame of 24 carrier periods, the hold included,
* over the same window as in the demodulator bench. The step is half the
* difference of the two levels and is judged with its sign against
* Vc * Ctest / Cfb. Ctest and Cfb are measured on spare cells.

.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls with one test plate moving (side 1 positive, 2 negative), front
* end and sensor
.param side = 1
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls frame=24
+      p_on={side == 1 ? 0 : 99u} p_off=99u
+      n_on={side == 2 ? 0 : 99u} n_off=99u
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
xsen   PM SP SN 0 sensor dc=0 brownian=0

* Cfb probe: 100 mV step on one plate, charge into the other
xcfb   FSP FSN FOP FON 0 0 FVOCM VDD 0 feedback
VFSP   FSP    0      pwl(0 0.35 1u 0.35 1.01u 0.45)
VFSN   FSN    0      0.35
VFOP   FOP    0      0.35
VFON   FON    0      0.35
VFOCM  FVOCM  0      0.35

* Ctest probe: a full plate swing, charge into the input
xctp   TTP 0 VDD TMID TSP TSN VDD 0 testcap
VTMID  TMID   0      {vdd / 2}
VTTP   TTP    0      pwl(0 0 1u 0 1.001u {vdd})
VTSP   TSP    0      0.35
VTSN   TSN    0      0.35

.control
set num_threads=1

foreach side 1 2
  alterparam side = $side
  reset
  save v(PM) v(VOP) v(VON) v(xctp.tpp) i(VFON) i(VTSP)
  tran 0.5n 33u 0 10n
  let vout = v(VOP) - v(VON)
  let level = 1e9
  meas tran level avg vout from=9u to=33u
  if level > 1e8
    echo "Error: the level of test plate $side was not measured"
  end
  set run_$side = $curplot
end

let pm_high = 1e9
let pm_low = 1e9
let cfb_charge = 1e9
let ctest_charge = 1e9
let plate_swing = 1e9
meas tran pm_high avg v(PM) from=11.1u to=11.4u
meas tran pm_low avg v(PM) from=11.6u to=11.9u
meas tran cfb_charge integ i(VFON) from=0.9u to=1.5u
meas tran ctest_charge integ i(VTSP) from=0.9u to=1.5u
meas tran plate_swing avg v(xctp.tpp) from=1.3u to=1.5u
if pm_high > 1e8 or pm_low > 1e8 or cfb_charge > 1e8 or ctest_charge > 1e8 or plate_swing > 1e8
  echo "Error: a carrier, Cfb or Ctest measure found nothing"
end

let level_p = {$run_1}.level
let level_n = level
let vc = (pm_high - pm_low) / 2
let cfb = abs(cfb_charge) / 0.1
let ctest = abs(ctest_charge) / plate_swing
let ideal_mv = 1000 * vc * ctest / cfb
let step_mv = 1000 * (level_p - level_n) / 2
let gain_pct = 100 * step_mv / ideal_mv
let cfb_ff = cfb * 1e15
let ctest_ff = ctest * 1e15
print cfb_ff ideal_mv step_mv ctest_ff gain_pct
.endc

.end
