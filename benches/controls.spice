* ----------------------------------------------------------------------------
* controls.spice -- bench timing of the front-end control signals
* ----------------------------------------------------------------------------
*
* Frames as the sequencer makes them, then the carrier. At the nominal clock
* (1 us period, 50 % duty, 1 ns edges) each frame starts with a hold of
* three cycles: CAR is held high for cycles 0 and 1, the clamp is closed
* for cycle 0, the reset closes at 1.5 us and opens at 2 us, and the
* demodulator runs from 3 us, where the driver takes PM off its mid-supply
* park. frame is the frame length in cycles; its default puts the second
* frame beyond any bench. Every time scales with clk_period, and the
* falling clock edges follow clk_duty, so a bench can move the clock with
* --at. Each signal leaves its source with clk_edge edges through 1 kOhm.
* The test plates follow the carrier inside their windows, which open at
* time zero or while PM is low, and close while PM is low. delay adds to the
* carrier and demodulator phase alone.

.param clk_period = 1u
.param clk_duty   = 0.5
.param clk_edge   = 1n

* breakpoints along slow control edges
* On an edge slower than 5 ns ngspice can step across the switching of the
* whole carrier path in one solve, which the PSP models, having no voltage
* limiting, take to NaN. edge_marks drives nothing and puts a breakpoint at
* every eighth of each edge. Edges of 5 ns and less run without it, so it
* is left out there.
.subckt edge_marks VSS shift=0
.param step = {clk_edge / 8}
.param fall = {clk_duty * clk_period}
VMARK  mark  VSS  pwl(0 0  {step} 0  {2 * step} 0  {3 * step} 0  {4 * step} 0
+                     {5 * step} 0  {6 * step} 0  {7 * step} 0  {8 * step} 0
+                     {fall} 0  {fall + step} 0  {fall + 2 * step} 0  {fall + 3 * step} 0
+                     {fall + 4 * step} 0  {fall + 5 * step} 0  {fall + 6 * step} 0
+                     {fall + 7 * step} 0  {fall + 8 * step} 0  {clk_period} 0)
+                 r=0 td={shift}
.ends edge_marks

.subckt controls CAR RST CLP DEM DEN TDP TDN VSS
+                p_on=0 p_off=0 n_on=0 n_off=0 delay=0 frame=1000

* clock, and the hold of cycles 0 and 1
* The hold changes in the middle of a high clock phase, where the sequencer's
* OR of clock and hold cannot glitch.
VCLK  clk0  VSS  pulse({vdd} 0 {clk_duty * clk_period + delay} {clk_edge} {clk_edge}
+                      {(1 - clk_duty) * clk_period - clk_edge} {clk_period})
VHLD  hld0  VSS  pulse({vdd} 0 {(2 + clk_duty / 2) * clk_period + delay} {clk_edge} {clk_edge}
+                      {(frame - 2) * clk_period - clk_edge} {frame * clk_period})

* carrier and demodulator phase
BCAR  car0  VSS  V = max(v(clk0, VSS), v(hld0, VSS))
BDEM  dem0  VSS  V = max(v(clk0, VSS), v(hld0, VSS))

* reset, clamp, demodulator enable
VRST  rst0  VSS  pulse(0 {vdd} {(1 + clk_duty) * clk_period} {clk_edge} {clk_edge}
+                      {(1 - clk_duty) * clk_period - clk_edge} {frame * clk_period})
VCLP  clp0  VSS  pulse({vdd} 0 {clk_period} {clk_edge} {clk_edge}
+                      {(frame - 1) * clk_period - clk_edge} {frame * clk_period})
VDEN  den0  VSS  pulse(0 {vdd} {3 * clk_period} {clk_edge} {clk_edge}
+                      {(frame - 3) * clk_period - clk_edge} {frame * clk_period})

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

* edge breakpoints, the carrier's shifted by delay
.if (clk_edge > 5n)
XMARKCAR  VSS  edge_marks  shift={delay}
XMARKCTL  VSS  edge_marks
.endif

.ends controls
