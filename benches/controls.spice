* ----------------------------------------------------------------------------
* controls.spice -- bench timing of the front-end control signals
* ----------------------------------------------------------------------------
*
* One reset as the sequencer makes it, then the carrier. PM is held high for
* cycles 0 and 1, the reset closes at 0.5 us with the clamp on, the clamp
* opens at 1 us, the reset opens at 2 us, PM first falls at 2.5 us and the
* demodulator runs from 3 us. Each signal leaves its source with 1 ns edges
* through 1 kOhm. The test plates follow the carrier inside their windows,
* which open and close while PM is low. delay adds to the carrier and
* demodulator phase alone.

.subckt controls CAR RST CLP DEM DEN TDP TDN VSS
+                p_on=0 p_off=0 n_on=0 n_off=0 delay=0

* carrier and demodulator phase
VCAR  car0  VSS  pulse({vdd} 0 {2.5u + delay} 1n 1n 0.499u 1u)
VDEM  dem0  VSS  pulse({vdd} 0 {2.5u + delay} 1n 1n 0.499u 1u)

* reset, clamp, demodulator enable
VRST  rst0  VSS  pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0)
VCLP  clp0  VSS  pwl(0 {vdd} 1u {vdd} 1.001u 0)
VDEN  den0  VSS  pwl(0 0 3u 0 3.001u {vdd})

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
