asaph-sense start-up bench
* ----------------------------------------------------------------------------
* startup.sp -- output common mode at the end of the first reset
* ----------------------------------------------------------------------------
*
* Four starts in one run, with the sequencer acting, the supply switched off
* between them and RST_N held low from a microsecond before each power-down.
* d_cosim cannot run its Icarus simulation a second time after a reset, so
* the starts share one transient.
*
*   start       supply                          RST_N released   first reset ends
*   all-high    up at 0 us, SP SN OUTP OUTN     1 us             5.5 us
*               preset to VDD
*   fast        1 us ramp from 20 us            25 us            29.5 us
*   late        50 us ramp from 40 us           95 us            99.5 us
*   early       50 us ramp from 110 us          115 us           152.5 us at tt, held
*                                                                by PORN, and 256 us
*                                                                later with the supply
*                                                                settled
*
* The figure is the output common mode against VOCM as each of those resets
* opens, the worst of the five. Each reset is looked for in its own start's
* window, so a missing reset fails the run and no start is read from
* another's reset.

.include spice/afe.spice
.include spice/sensor.spice
.include spice/sequencer.spice
* reltol 1e-3 keeps the 430 us run near five minutes. A rerun at tt with
* 1e-4 moved cm_error_mv from 4.82 to 4.86 mV and took 7.2 minutes.
.options num_threads=1 method=gear reltol=1e-3

* supply with four starts, and reference
VSUP   vsup   0      pwl(0 {vdd} 10u {vdd} 10.5u 0
+                        20u 0 21u {vdd} 33u {vdd} 33.5u 0
+                        40u 0 90u {vdd} 102u {vdd} 102.5u 0
+                        110u 0 160u {vdd})
RSUP   vsup   VDD    1
BREF   VDD    IBIAS  I = 10u * min(1, max(0, v(VDD) / 0.8))

* clock and pins through 1 kOhm
VCLK   clk0   0      pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
VRSTN  rstn0  0      pwl(0 0 1u 0 1.001u {vdd} 9u {vdd} 9.001u 0
+                        25u 0 25.001u {vdd} 32u {vdd} 32.001u 0
+                        95u 0 95.001u {vdd} 101u {vdd} 101.001u 0
+                        115u 0 115.001u {vdd})
VTEST  test0  0      0
RCLK   clk0   CLK    1k
RRSTN  rstn0  RST_N  1k
RTEST  test0  TEST   1k

* sequencer, front end and sensor
xseq   CLK RST_N PORN TEST CAR RST CLP TDP TDN DEM DEN sequencer
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
xsen   PM SP SN 0 sensor dc=5 brownian=0

* all-high start
.ic v(SP)={vdd} v(SN)={vdd} v(OUTP)={vdd} v(OUTN)={vdd}

.control
set num_threads=1
save v(RST) v(OUTP) v(OUTN) v(xafe.xcore.vocm) v(VDD)
tran 2n 430u 0 5n
let cm = (v(OUTP) + v(OUTN)) / 2 - v(xafe.xcore.vocm)

* each reset as it opens
meas tran high_end when v(RST)=0.6 fall=1 from=0 to=15u
meas tran high_cm find cm when v(RST)=0.6 fall=1 from=0 to=15u
meas tran fast_end when v(RST)=0.6 fall=1 from=20u to=35u
meas tran fast_cm find cm when v(RST)=0.6 fall=1 from=20u to=35u
meas tran late_end when v(RST)=0.6 fall=1 from=40u to=105u
meas tran late_cm find cm when v(RST)=0.6 fall=1 from=40u to=105u
meas tran early_end when v(RST)=0.6 fall=1 from=110u to=200u
meas tran early_supply find v(VDD) when v(RST)=0.6 fall=1 from=110u to=200u
meas tran early_cm find cm when v(RST)=0.6 fall=1 from=110u to=200u
meas tran settled_end when v(RST)=0.6 fall=1 from=370u to=430u
meas tran settled_cm find cm when v(RST)=0.6 fall=1 from=370u to=430u
let high_mv = 1000 * high_cm
let fast_mv = 1000 * fast_cm
let late_mv = 1000 * late_cm
let early_mv = 1000 * early_cm
let settled_mv = 1000 * settled_cm
let high_end_us = 1e6 * high_end
let fast_end_us = 1e6 * fast_end
let late_end_us = 1e6 * late_end
let early_end_us = 1e6 * early_end
let settled_end_us = 1e6 * settled_end
print high_end_us fast_end_us late_end_us early_end_us settled_end_us early_supply

* worst of the five, as max(a, b) = (a + b + |a - b|) / 2
let cm_error_mv = abs(high_mv)
foreach start fast_mv late_mv early_mv settled_mv
  let other = abs($start)
  let cm_error_mv = (cm_error_mv + other + abs(cm_error_mv - other)) / 2
end
print high_mv fast_mv late_mv early_mv settled_mv cm_error_mv
.endc

.end
