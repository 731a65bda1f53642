* ----------------------------------------------------------------------------
* controls.spice -- bench timing of the front-end control signals
* ----------------------------------------------------------------------------
*
* One reset as the sequencer makes it, then the carrier. At the nominal
* clock (1 us period, 50 % duty, 1 ns edges) PM is held high for cycles 0
* and 1, the clamp opens at 1 us, the reset closes at 1.5 us and opens at
* 2 us, PM first falls at 2.5 us and the demodulator runs from 3 us. Every
* time scales with clk_period, and the falling clock edges follow clk_duty,
* so a bench can move the clock with --at. Each signal leaves its source
* with clk_edge edges through 1 kOhm. The test plates follow the carrier
* inside their windows, which open and close while PM is low. delay adds to
* the carrier and demodulator phase alone.

.param clk_period = 1u
.param clk_duty   = 0.5
.param clk_edge   = 1n

.subckt controls CAR RST CLP DEM DEN TDP TDN VSS
+                p_on=0 p_off=0 n_on=0 n_off=0 delay=0

* carrier and demodulator phase
VCAR  car0  VSS  pulse({vdd} 0 {(2 + clk_duty) * clk_period + delay} {clk_edge} {clk_edge}
+                      {(1 - clk_duty) * clk_period - clk_edge} {clk_period})
VDEM  dem0  VSS  pulse({vdd} 0 {(2 + clk_duty) * clk_period + delay} {clk_edge} {clk_edge}
+                      {(1 - clk_duty) * clk_period - clk_edge} {clk_period})

* reset, clamp, demodulator enable
VRST  rst0  VSS  pwl(0 0 {(1 + clk_duty) * clk_period} 0 {(1 + clk_duty) * clk_period + clk_edge} {vdd}
+                      {2 * clk_period} {vdd} {2 * clk_period + clk_edge} 0)
VCLP  clp0  VSS  pwl(0 {vdd} {clk_period} {vdd} {clk_period + clk_edge} 0)
VDEN  den0  VSS  pwl(0 0 {3 * clk_period} 0 {3 * clk_period + clk_edge} {vdd})

* test plates
BTDP  tdp0  VSS  V = v(car0, VSS) * ((time > {p_on}) && (time < {p_off}))
BTDN  tdn0  VSS  V = v(car0, VSS) * ((time > {n_on}) && (time < {n_off}))

* source resistance
RCAR  car0  CAR  1k
RDEM  dem0  DEM  1k
RRST  rst0  RST  1k
RCLP  clp0  CLP  1k
RDEN  den0  DEN  1k
RTDP  tdp0  TDP  1k
RTDN  tdn0  TDN  1k

.ends controls
