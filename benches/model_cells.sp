asaph-sense model parameters of the driver, test, feedback and demodulator cells
* ----------------------------------------------------------------------------
* model_cells.sp -- driver, testcap, feedback and demod cell figures
* ----------------------------------------------------------------------------
*
* Each cell sits alone with its terminals held by sources at 0.35 V, as the
* amplifier holds its inputs and outputs near VOCM. Controls leave their
* sources with 1 ns edges through 1 kOhm, as in the bench timing. The driver
* carries the bench sensor. Delays run from the 50 % point of the control to
* the 50 % point of the output (PM) or of the switch gates (GA, GB).

.include spice/sensor.spice
.options num_threads=1 method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8

* supply
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1

* driver with the bench sensor, inputs held
VCAR   car0   0      pulse({vdd} 0 1u 1n 1n 0.499u 1u)
RCAR   car0   CAR    1k
xdrv   CAR DRST DCLP DVCL DDEN PM DMID DSP DSN VDD 0 driver
VDRST  DRST   0      0
VDCLP  DCLP   0      {vdd}
VDVCL  DVCL   0      0.35
VDDEN  DDEN   0      {vdd}
xsen   PM DSP DSN 0 sensor dc=0 brownian=0
VDSP   DSP    0      0.35
VDSN   DSN    0      0.35

* test capacitors, TDP pulsed, inputs held
VTDP   tdp0   0      pwl(0 0 1.2u 0 1.201u {vdd} 1.7u {vdd} 1.701u 0)
RTDP   tdp0   TDP    1k
RTDN   TDN    0      1k
xtst   TDP TDN VDD TMID TSP TSN VDD 0 testcap
VTMID  TMID   0      {vdd / 2}
VTSP   TSP    0      0.35
VTSN   TSN    0      0.35

* feedback cell: 100 mV step on one plate, charge into the other
xcfb   FSP FSN FOP FON 0 0 FVOCM VDD 0 feedback
VFSP   FSP    0      pwl(0 0.35 1u 0.35 1.01u 0.45)
VFSN   FSN    0      0.35
VFOP   FOP    0      0.35
VFON   FON    0      0.35
VFOCM  FVOCM  0      0.35

* demodulator: DEM toggles once each way, then a 50 mV differential input
* step at 3 us with the switches straight
VDEM   dem0   0      pwl(0 {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd})
VDEN   den0   0      pwl(0 0 0.2u 0 0.201u {vdd})
RDEM   dem0   DEM    1k
RDEN   den0   DEN    1k
xdem   MOP MON DEM DEN MVOP MVON VDD 0 demod
VMOP   MOP    0      pwl(0 0.35 3u 0.35 3.001u 0.375)
VMON   MON    0      pwl(0 0.35 3u 0.35 3.001u 0.325)

.control
set num_threads=1
save v(VDD) v(CAR) v(PM) v(TDP) i(VTSP) i(VTSN) i(VFON) v(DEM) v(xdem.ga) v(xdem.gb) v(MVOP) v(MVON)
tran 0.1n 7u 0 0.5n

let failed = 0
let half = 1e9
let supply = 1e9
meas tran supply avg v(VDD) from=0.5u to=0.9u
if supply > 1e8
  echo "Error: supply not measured"
  let failed = 1
end
let half = supply / 2

* driver: plateaus and delay, both edges
let pm_high = 1e9
let pm_low = 1e9
meas tran pm_high avg v(PM) from=2.6u to=2.9u
meas tran pm_low avg v(PM) from=2.1u to=2.4u
let pm_mid = (pm_high + pm_low) / 2
let car_fall = 1e9
let car_rise = 1e9
let pm_fall = 1e9
let pm_rise = 1e9
meas tran car_fall when v(CAR)=half fall=2
meas tran car_rise when v(CAR)=half rise=2
meas tran pm_fall when v(PM)=pm_mid fall=2
meas tran pm_rise when v(PM)=pm_mid rise=2
if pm_high > 1e8 or pm_low > 1e8 or car_fall > 1e8 or car_rise > 1e8 or pm_fall > 1e8 or pm_rise > 1e8
  echo "Error: driver measures failed"
  let failed = 1
end
let vc_v = (pm_high - pm_low) / 2
let pm_mid_v = pm_mid
let pm_delay_ns = 1e9 * ((pm_fall - car_fall) + (pm_rise - car_rise)) / 2

* test capacitor: charge into each input for a TDP swing of VDD
let q_sp = 1e9
let q_sn = 1e9
meas tran q_sp integ i(VTSP) from=1.15u to=1.6u
meas tran q_sn integ i(VTSN) from=1.15u to=1.6u
if q_sp > 1e8 or q_sn > 1e8
  echo "Error: test capacitor measures failed"
  let failed = 1
end
let ctest_ff = 1e15 * q_sp / supply
let ctest_other_ff = 1e15 * q_sn / supply

* feedback capacitor
let cfb_charge = 1e9
meas tran cfb_charge integ i(VFON) from=0.9u to=1.5u
if cfb_charge > 1e8
  echo "Error: feedback measure failed"
  let failed = 1
end
let cfb_ff = 1e15 * abs(cfb_charge) / 0.1

* demodulator switch timing, both edges
let dem_fall = 1e9
let dem_rise = 1e9
let ga_off = 1e9
let gb_on = 1e9
let gb_off = 1e9
let ga_on = 1e9
meas tran dem_fall when v(DEM)=half fall=1
meas tran dem_rise when v(DEM)=half rise=1
meas tran ga_off when v(xdem.ga)=half fall=1 from=0.9u
meas tran gb_on when v(xdem.gb)=half rise=1 from=0.9u
meas tran gb_off when v(xdem.gb)=half fall=1 from=1.4u
meas tran ga_on when v(xdem.ga)=half rise=1 from=1.4u
if dem_fall > 1e8 or dem_rise > 1e8 or ga_off > 1e8 or gb_on > 1e8 or gb_off > 1e8 or ga_on > 1e8
  echo "Error: demodulator switch measures failed"
  let failed = 1
end
let dem_off_ns = 1e9 * ((ga_off - dem_fall) + (gb_off - dem_rise)) / 2
let dem_on_ns = 1e9 * ((gb_on - dem_fall) + (ga_on - dem_rise)) / 2

* demodulator low-pass: 63.2 % to 86.5 % of the step is one time constant
let vdm = v(MVOP) - v(MVON)
let t_one = 1e9
let t_two = 1e9
meas tran t_one when vdm=0.0316 rise=1 from=3u
meas tran t_two when vdm=0.043233 rise=1 from=3u
if t_one > 1e8 or t_two > 1e8
  echo "Error: demodulator low-pass measures failed"
  let failed = 1
end
let rc_us = 1e6 * (t_two - t_one)

let vdd_v = supply
if failed = 0
  print vdd_v vc_v pm_mid_v pm_delay_ns ctest_ff ctest_other_ff cfb_ff
  print dem_off_ns dem_on_ns rc_us
end
.endc

.end
