* ----------------------------------------------------------------------------
* sensor.spice -- bench model of the MEMS accelerometer
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sensor at a fixed delta C
* ----------------------------------------------------------------------------
*
* dc is delta C = C1 - C2 in femtofarads, split evenly over the stators.
* brownian = 1 adds the sensor's noise (3.5e-21 F/rtHz, white) to .noise.
* The stator size, sensor_stator, comes from the sensor file that the
* sign-off configuration includes (sensor_50ff.spice or sensor_200ff.spice).
* stator_scale moves both stators off that size, as a real sensor's are.
* The parasitics are kept at their 50 fF values for either size, since they
* are set by the wiring and pads rather than by the stators.

.param stator_scale = 1

.subckt sensor PM SP SN VSS dc=0 brownian=0

* stators
C1      PM  SP   {sensor_stator * stator_scale + 0.5f * dc}
C2      PM  SN   {sensor_stator * stator_scale - 0.5f * dc}

* parasitics
CSP     SP  VSS  100f
CSN     SN  VSS  100f
CPM     PM  VSS  1p

* Brownian noise as a stator charge
* A capacitance noise dC under the carrier Vc moves a charge dC*Vc/2 onto each
* stator in opposite signs. At the 1 MHz carrier that is a current of
* 2*pi*f*dC*Vc/2, taken here from the thermal noise of RNOISE (held at 27 C)
* through two current mirrors. The mirrors are silent in transient.
.param brownian_fzz = 3.5e-21
.param noise_in     = {sqrt(4 * 1.380649e-23 * 300.15 / 1e3)}
.param noise_gain   = {brownian * 2 * 3.14159265 * 1e6 * brownian_fzz * (vdd / 2) / 2 / noise_in}
RNOISE  NR  VSS  1k  temp=27
VNOISE  NR  VSS  0
FNP     VSS SP   VNOISE {noise_gain}
FNN     SN  VSS  VNOISE {noise_gain}

.ends sensor

* ----------------------------------------------------------------------------
* Sensor whose delta C moves during a run
* ----------------------------------------------------------------------------
*
* The voltage on DC is delta C in femtofarads. Each moving part is a 1 fF
* capacitor whose far plate is driven to 0.5 * DC times the stator voltage,
* so its charge is 0.5 fF * DC * V(PM, SP) and follows d(C * V)/dt, as a
* moving plate under bias does. A behavioural source with ddt() is not used:
* it read the 5 fF step 12 % high in the chain bench, and ngspice keeps no
* valid state for it across reset or alter.

.subckt sensor_moving PM SP SN DC VSS brownian=0

xfixed  PM  SP  SN  VSS  sensor dc=0 brownian={brownian}
BMP     MP  VSS V = v(SP) + 0.5 * v(DC) * v(PM, SP)
BMN     MN  VSS V = v(SN) - 0.5 * v(DC) * v(PM, SN)
CMP     MP  SP  1f
CMN     MN  SN  1f

.ends sensor_moving
