asaph-sense supply ripple bench
* ----------------------------------------------------------------------------
* psrr.sp -- 50 kHz tone at the demodulator from 10 mV at 1.05 MHz on VDD
* ----------------------------------------------------------------------------
*
* Zero delta C, one mismatch sample. The ripple beats with the 1 MHz carrier
* to 50 kHz at the demodulator switches (DMP - DMN, before the low-pass). The
* record is written at every time point, at most 5 ns apart, and the 50 kHz
* component is integrated over the last 20 us, one whole period of the
* tone, by the bench's post script, because the default Fourier grid folds
* the chopped sidebands near 10 and 20 MHz onto 50 kHz.

.lib cornerMOSlv.lib mos_tt_mismatch
.include spice/afe.spice
.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8

* supply with ripple, and reference
VSUP   vsup   0      dc {vdd} sin({vdd} 10m 1.05meg)
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls, front end and sensor
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
.param delta = 0
xsen   PM SP SN 0 sensor dc={delta} brownian=0

.control
set num_threads=1
save v(xafe.xcore.xdemod.dmp) v(xafe.xcore.xdemod.dmn)
tran 0.5n 28u 0 5n
let vdem = v(xafe.xcore.xdemod.dmp) - v(xafe.xcore.xdemod.dmn)
set wr_singlescale
wrdata ripple.dat vdem
.endc

.end
