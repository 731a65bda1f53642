asaph-sense supply current bench
* ----------------------------------------------------------------------------
* supply.sp -- mean supply current in operation, bias current included
* ----------------------------------------------------------------------------
*
* The carrier runs at full scale from a real reset. The current is averaged
* over ten whole cycles after the demodulator starts. The 10 uA reference
* is drawn from the same supply, so the supply source carries it too.

.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-4

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  {ibias}
.param ibias = 10u

* clock for the measures below
.csparam period = {clk_period}

* controls, front end and sensor
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
.param delta = 5
xsen   PM SP SN 0 sensor dc={delta} brownian=0

.control
set num_threads=1
save i(VSUP)
let stop = 13 * period
let from = 3 * period
tran 0.5n $&stop 0 10n
meas tran supply_avg avg i(VSUP) from=$&from to=$&stop
let idd_ma = 1000 * abs(supply_avg)
print idd_ma
.endc

.end
