asaph-sense self-test bench
* ----------------------------------------------------------------------------
* selftest.sp -- self-test step from the 16 + 16 cycle test pattern
* ----------------------------------------------------------------------------
*
* The positive test plate moves with PM for 16 cycles, then the negative
* plate for the next 16, each window opening and closing while PM is low.
* The step is half the difference of the two filtered levels, each averaged
* over the last two periods of its window, and is judged with its sign
* against Vc * Ctest / Cfb. Ctest and Cfb are measured on spare cells.

.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls with the test pattern, front end and sensor
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls p_on=2.75u p_off=18.75u n_on=18.75u n_off=34.75u
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
.param delta = 0
xsen   PM SP SN 0 sensor dc={delta} brownian=0

* Cfb probe: 100 mV step on one plate, charge into the other
xcfb   FSP FSN FOP FON 0 0 FVOCM VDD 0 feedback
VFSP   FSP    0      pwl(0 0.35 1u 0.35 1.01u 0.45)
VFSN   FSN    0      0.35
VFOP   FOP    0      0.35
VFON   FON    0      0.35
VFOCM  FVOCM  0      0.35

* Ctest probe: a full plate swing, charge into the input
xctp   TTP 0 TSP TSN VDD 0 testcap
VTTP   TTP    0      pwl(0 0 1u 0 1.001u {vdd})
VTSP   TSP    0      0.35
VTSN   TSN    0      0.35

.control
set num_threads=1
save v(PM) v(VOP) v(VON) v(xctp.tpp) i(VFON) i(VTSP)
tran 0.5n 34.75u 0 2n
let vout = v(VOP) - v(VON)
meas tran level_p avg vout from=16.75u to=18.75u
meas tran level_n avg vout from=32.75u to=34.75u
meas tran pm_high avg v(PM) from=16.1u to=16.4u
meas tran pm_low avg v(PM) from=16.6u to=16.9u
meas tran cfb_charge integ i(VFON) from=0.9u to=1.5u
meas tran ctest_charge integ i(VTSP) from=0.9u to=1.5u
meas tran plate_swing avg v(xctp.tpp) from=1.3u to=1.5u

let vc = (pm_high - pm_low) / 2
let cfb = abs(cfb_charge) / 0.1
let ctest = abs(ctest_charge) / plate_swing
let ideal_mv = 1000 * vc * ctest / cfb
let step_mv = 1000 * (level_p - level_n) / 2
let gain_pct = 100 * step_mv / ideal_mv
let cfb_ff = cfb * 1e15
let ctest_ff = ctest * 1e15
print cfb_ff ctest_ff ideal_mv step_mv gain_pct
.endc

.end
