asaph-sense settling bench
* ----------------------------------------------------------------------------
* settle.sp -- charge amplifier settling after a carrier edge
* ----------------------------------------------------------------------------
*
* Full-scale sensor (5 fF), one real reset, then six carrier cycles. Both
* edges of the last cycle are judged: the time from the PM edge until the
* differential output stays within 0.1 % of its step, the step being taken
* from the level before the edge to the level at the end of the half period.

.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls, front end and sensor
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
.param delta = 5
xsen   PM SP SN 0 sensor dc={delta} brownian=0

.control
set num_threads=1
save v(PM) v(SP) v(SN) v(OUTP) v(OUTN) v(xafe.xcore.vocm)
tran 0.2n 8.6u 0 0.5n
let vd = v(OUTP) - v(OUTN)
let vcm_in = (v(SP) + v(SN)) / 2 - v(xafe.xcore.vocm)

* falling PM edge at 7.5 us, rising at 8.0 us
meas tran fall_edge when v(PM)=0.6 fall=1 from=7.4u to=7.6u
meas tran rise_edge when v(PM)=0.6 rise=1 from=7.9u to=8.1u
meas tran before_fall find vd at=7.49u
meas tran after_fall find vd at=7.995u
meas tran before_rise find vd at=7.995u
meas tran after_rise find vd at=8.495u
let fall_band = 1e-3 * abs(after_fall - before_fall)
let rise_band = 1e-3 * abs(after_rise - before_rise)
let fall_error = abs(vd - after_fall)
let rise_error = abs(vd - after_rise)
meas tran fall_last when fall_error=fall_band cross=last from=7.5u to=7.995u
meas tran rise_last when rise_error=rise_band cross=last from=8.0u to=8.495u
let settle_fall_ns = (fall_last - fall_edge) * 1e9
let settle_rise_ns = (rise_last - rise_edge) * 1e9
let settle_ns = (settle_fall_ns + settle_rise_ns + abs(settle_fall_ns - settle_rise_ns)) / 2
let step_mv = 1000 * (after_fall - before_fall)
print settle_fall_ns settle_rise_ns settle_ns step_mv

* output creep late in the half period
meas tran at_100ns find vd at=7.6u
let creep_uv = 1e6 * abs(after_fall - at_100ns)
print creep_uv

* input common mode after the reset
meas tran cm_high find vcm_in at=2.4u
meas tran cm_max max vcm_in from=2.4u to=8.6u
meas tran cm_min min vcm_in from=2.4u to=8.6u
let cm_max_mv = 1000 * cm_max
let cm_min_mv = 1000 * cm_min
print cm_max_mv cm_min_mv
.endc

.end
