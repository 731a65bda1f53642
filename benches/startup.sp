asaph-sense start-up bench
* ----------------------------------------------------------------------------
* startup.sp -- output common mode at the end of the first reset
* ----------------------------------------------------------------------------
*
* Five starts in one run, with the sequencer acting through its output
* buffers on VDD, the supply switched off between starts and RST_N held low
* from a microsecond before each power-down. d_cosim cannot run its Icarus
* simulation a second time after a reset, so the starts share one transient.
*
*   start     supply                 RST_N released   judged reset
*   all-high  up at 0 us             never held       the first clamped reset,
*                                                     one frame after 0 us
*   fastin    1 us ramp from 42 us   42.5 us          the first
*   fast      1 us ramp from 60 us   65 us            the first
*   late      50 us ramp from 82 us  137 us           the first
*   early     50 us ramp from 154 us 159 us           the first, held by PORN
*                                                     until the supply is good,
*                                                     and the one after it
*
* The all-high start begins with SP, SN, OUTP and OUTN at VDD and the
* sequencer's flops in cycle 1 of a frame, so the reset is closed and the
* clamp open from the first instant. That state holds the amplifier locked
* until the next reset, which closes with the clamp on and must recover it.
*
* The figure is the output common mode against VOCM over the last 100 ns
* before each judged reset opens, the worst of the six. The opening edge
* itself is left out, because the buffered RST edge falls in tens of
* picoseconds and a sample at its crossing lands on the switch injection.
* Each reset is looked for in its own start's window, so a missing reset
* fails the run and no start is read from another's reset. The lowest VOCM
* from the closing to the opening of each judged reset is printed beside it.

.include spice/afe.spice
.include spice/sensor.spice
.include spice/sequencer.spice
* reltol 1e-3 keeps the run to a few minutes. A rerun at tt with 1e-4 moved
* cm_error_mv from 4.82 to 4.86 mV on the earlier four-start run.
.options num_threads=1 method=gear reltol=1e-3

* supply with five starts, and reference
VSUP   vsup   0      pwl(0 {vdd} 35u {vdd} 35.5u 0
+                        42u 0 43u {vdd} 53u {vdd} 53.5u 0
+                        60u 0 61u {vdd} 75u {vdd} 75.5u 0
+                        82u 0 132u {vdd} 147u {vdd} 147.5u 0
+                        154u 0 204u {vdd})
RSUP   vsup   VDD    1
BREF   VDD    IBIAS  I = 10u * min(1, max(0, v(VDD) / 0.8))

* clock and pins through 1 kOhm
VCLK   clk0   0      pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
VRSTN  rstn0  0      pwl(0 {vdd} 34u {vdd} 34.001u 0
+                        42.5u 0 42.501u {vdd} 52u {vdd} 52.001u 0
+                        65u 0 65.001u {vdd} 74u {vdd} 74.001u 0
+                        137u 0 137.001u {vdd} 146u {vdd} 146.001u 0
+                        159u 0 159.001u {vdd})
VTEST  test0  0      0
RCLK   clk0   CLK    1k
RRSTN  rstn0  RST_N  1k
RTEST  test0  TEST   1k

* sequencer with its flops preset, front end and sensor
xseq   CLK RST_N PORN TEST CAR RST CLP TDP TDN DEM DEN VDD 0 sequencer_preset
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
xsen   PM SP SN 0 sensor dc=5 brownian=0

* all-high start
.ic v(SP)={vdd} v(SN)={vdd} v(OUTP)={vdd} v(OUTN)={vdd}

.control
set num_threads=1
save v(RST) v(CLP) v(OUTP) v(OUTN) v(xafe.xcore.vocm) v(VDD)
tran 2n 245u 0 10n
let cm = (v(OUTP) + v(OUTN)) / 2 - v(xafe.xcore.vocm)
let vocm = v(xafe.xcore.vocm)

* ----------------------------------------------------------------------------
* All-high start
* ----------------------------------------------------------------------------

* The start must really begin locked, with the reset closed and the clamp open.
* A control at rest can read a few nanovolts below zero, so a read that
* failed is told by the -1 that it keeps.
let preset_rst = -1
let preset_clp = -1
let high_locked = -1
meas tran preset_rst find v(RST) at=0.3u
meas tran preset_clp find v(CLP) at=0.3u
meas tran high_locked find cm at=0.45u
if preset_rst < -0.5 or preset_clp < -0.5 or high_locked < -0.9
  echo "Error: the all-high start was not measured"
end
if preset_rst < 0.5 or preset_clp > 0.5
  echo "Error: the all-high start did not begin with the reset closed and the clamp open"
end
let high_locked_mv = 1000 * high_locked

* next clamped reset
let high_clamp = -1
meas tran high_clamp when v(CLP)=0.5 rise=1 from=1u to=34u
if high_clamp < 0
  echo "Error: no clamped reset after the all-high start"
end
let high_from = high_clamp + 1n
let high_close = -1
let high_end = -1
meas tran high_close when v(RST)=0.5 rise=1 from=$&high_from to=34u
meas tran high_end when v(RST)=0.5 fall=1 from=$&high_from to=34u

* ----------------------------------------------------------------------------
* Supply ramps
* ----------------------------------------------------------------------------

let fastin_close = -1
let fastin_end = -1
let fast_close = -1
let fast_end = -1
let late_close = -1
let late_end = -1
let early_close = -1
let early_end = -1
meas tran fastin_close when v(RST)=0.5 rise=1 from=42u to=52u
meas tran fastin_end when v(RST)=0.5 fall=1 from=42u to=52u
meas tran fast_close when v(RST)=0.5 rise=1 from=60u to=74u
meas tran fast_end when v(RST)=0.5 fall=1 from=60u to=74u
meas tran late_close when v(RST)=0.5 rise=1 from=82u to=146u
meas tran late_end when v(RST)=0.5 fall=1 from=82u to=146u
meas tran early_close when v(RST)=0.5 rise=1 from=154u to=214u
meas tran early_end when v(RST)=0.5 fall=1 from=154u to=214u

* the reset after the early start's first, with the supply settled
let next_from = early_end + 10n
let settled_close = -1
let settled_end = -1
meas tran settled_close when v(RST)=0.5 rise=1 from=$&next_from to=245u
meas tran settled_end when v(RST)=0.5 fall=1 from=$&next_from to=245u

* ----------------------------------------------------------------------------
* Each judged reset
* ----------------------------------------------------------------------------

let cm_error_mv = 0
let vocm_min_mv = 1e9
foreach start high fastin fast late early settled
  let closed = {$start}_close
  let opened = {$start}_end
  if closed < 0 or opened < 0 or opened < closed
    echo "Error: the $start start has no whole reset in its window"
  end
  let window_from = opened - 120n
  let window_to = opened - 20n
  let start_cm = 1e9
  let start_vocm = 1e9
  meas tran start_cm avg cm from=$&window_from to=$&window_to
  meas tran start_vocm min vocm from=$&closed to=$&opened
  if start_cm > 1e8 or start_vocm > 1e8
    echo "Error: the $start start's reset was not measured"
  end
  let {$start}_mv = 1000 * start_cm
  let {$start}_vocm_min_mv = 1000 * start_vocm
  let {$start}_end_us = 1e6 * opened
  let error = abs(1000 * start_cm)
  let lowest = 1000 * start_vocm
  let cm_error_mv = (cm_error_mv + error + abs(cm_error_mv - error)) / 2
  let vocm_min_mv = (vocm_min_mv + lowest - abs(vocm_min_mv - lowest)) / 2
end

let early_supply = -1
meas tran early_supply find v(VDD) at=$&early_end
if early_supply < 0
  echo "Error: the supply at the early start's reset was not measured"
end

print high_locked_mv high_end_us fastin_end_us fast_end_us late_end_us early_end_us settled_end_us early_supply
print high_vocm_min_mv fastin_vocm_min_mv fast_vocm_min_mv late_vocm_min_mv early_vocm_min_mv settled_vocm_min_mv vocm_min_mv
print high_mv fastin_mv fast_mv late_mv early_mv settled_mv cm_error_mv
.endc

.end
