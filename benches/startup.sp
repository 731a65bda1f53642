asaph-sense start-up bench
* ----------------------------------------------------------------------------
* startup.sp -- output common mode at the end of the first reset
* ----------------------------------------------------------------------------
*
* Four starts, each with the sequencer acting: a 1 us supply ramp with RST_N
* released after it, a 50 us ramp with RST_N released early (5 us) and late
* (60 us), and the supply already up with SP, SN, OUTP and OUTN all at VDD,
* the state in which a PMOS-input amplifier with its loop closed stays off.
* The figure is the output common mode against VOCM as the first reset
* opens. After the early release the first reset ends with the supply still
* low, so that start is also judged at the first reset that ends with the
* supply settled, one frame later.

.include spice/afe.spice
.include spice/sensor.spice
.include spice/sequencer.spice
.options num_threads=1 method=gear reltol=1e-4

.param ramp = 1u  release = 5u  high = 0

* supply ramp and reference
VSUP   vsup   0      pwl(0 {high * vdd} {ramp} {vdd})
RSUP   vsup   VDD    1
BREF   VDD    IBIAS  I = 10u * min(1, max(0, v(VDD) / 0.8))

* clock and pins through 1 kOhm
VCLK   clk0   0      pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
VRSTN  rstn0  0      pwl(0 0 {release} 0 {release + 1n} {vdd})
VTEST  test0  0      0
RCLK   clk0   CLK    1k
RRSTN  rstn0  RST_N  1k
RTEST  test0  TEST   1k

* sequencer, front end and sensor
xseq   CLK RST_N TEST CAR RST CLP TDP TDN DEM DEN sequencer
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON afe
.param delta = 5
xsen   PM SP SN 0 sensor dc={delta} brownian=0

* all-high start
.ic v(SP)={high * vdd} v(SN)={high * vdd} v(OUTP)={high * vdd} v(OUTN)={high * vdd}

.control
set num_threads=1
save v(RST) v(OUTP) v(OUTN) v(xafe.xcore.vocm) v(VDD)

* fast ramp, late release
alterparam ramp = 1u
alterparam release = 5u
alterparam high = 0
reset
tran 1n 12u 0 5n
let cm = (v(OUTP) + v(OUTN)) / 2 - v(xafe.xcore.vocm)
meas tran fast_end when v(RST)=0.6 fall=1
meas tran fast_cm find cm when v(RST)=0.6 fall=1
let fast_mv = 1000 * fast_cm
set fast_plot = $curplot

* slow ramp, late release
alterparam ramp = 50u
alterparam release = 60u
alterparam high = 0
reset
tran 1n 67u 0 5n
let cm = (v(OUTP) + v(OUTN)) / 2 - v(xafe.xcore.vocm)
meas tran late_cm find cm when v(RST)=0.6 fall=1
let late_mv = 1000 * late_cm
set late_plot = $curplot

* slow ramp, early release, judged at the first two resets
alterparam ramp = 50u
alterparam release = 5u
alterparam high = 0
reset
tran 1n 270u 0 5n
let cm = (v(OUTP) + v(OUTN)) / 2 - v(xafe.xcore.vocm)
meas tran early_end when v(RST)=0.6 fall=1
meas tran early_supply find v(VDD) when v(RST)=0.6 fall=1
meas tran early_cm find cm when v(RST)=0.6 fall=1
meas tran settled_end when v(RST)=0.6 fall=2
meas tran settled_cm find cm when v(RST)=0.6 fall=2
let early_mv = 1000 * early_cm
let settled_mv = 1000 * settled_cm
set early_plot = $curplot

* supply up, all four amplifier nodes at VDD
alterparam ramp = 1n
alterparam release = 1u
alterparam high = 1
reset
tran 1n 8u 0 5n
let cm = (v(OUTP) + v(OUTN)) / 2 - v(xafe.xcore.vocm)
meas tran high_cm find cm when v(RST)=0.6 fall=1
let high_mv = 1000 * high_cm

let fast_mv = {$fast_plot}.fast_mv
let late_mv = {$late_plot}.late_mv
let early_mv = {$early_plot}.early_mv
let settled_mv = {$early_plot}.settled_mv
* worst of the five, as max(a, b) = (a + b + |a - b|) / 2
let cm_error_mv = abs(fast_mv)
foreach case late_mv early_mv settled_mv high_mv
  let other = abs($case)
  let cm_error_mv = (cm_error_mv + other + abs(cm_error_mv - other)) / 2
end
print fast_mv late_mv early_mv settled_mv high_mv cm_error_mv
.endc

.end
