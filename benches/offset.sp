asaph-sense offset bench
* ----------------------------------------------------------------------------
* offset.sp -- input-referred offset at zero delta C, one mismatch sample
* ----------------------------------------------------------------------------
*
* The filtered output at delta C = 0, averaged over two whole periods once
* the low-pass has settled, is referred to the input through the sample's
* own Cfb and Vc.

.lib cornerMOSlv.lib mos_tt_mismatch
.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls, front end and sensor
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls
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

.control
set num_threads=1
save v(PM) v(VOP) v(VON) i(VFON)
tran 0.5n 13u 0 10n
let vout = v(VOP) - v(VON)
meas tran out_avg avg vout from=11u to=13u
meas tran pm_high avg v(PM) from=11.1u to=11.4u
meas tran pm_low avg v(PM) from=11.6u to=11.9u
meas tran cfb_charge integ i(VFON) from=0.9u to=1.5u
let vc = (pm_high - pm_low) / 2
let cfb = abs(cfb_charge) / 0.1
let out_uv = 1e6 * out_avg
let offset_ff = 1e15 * out_avg * cfb / vc
print out_uv offset_ff
.endc

.end
