asaph-sense model parameters: loop gain and output noise of the charge amplifier
* ----------------------------------------------------------------------------
* model_loop.sp -- loaded loop gain and output noise at 1 MHz
* ----------------------------------------------------------------------------
*
* The noise bench's operating point, just after a reset with PM high and the
* demodulator switches closed, with its 100 MOhm bias across each reset
* switch. A 1e12 H choke in series with each bias resistor opens it above a
* few hertz, so the inputs float as they do between resets and the feedback
* factor is that of the capacitors. The differential loop is broken at the
* amplifier outputs with Tian's probes, as in the stability bench. Its gain
* is read where its phase passes through zero, on the plateau between the
* inputs' leakage corner (a few hundred hertz) and the dominant pole. The
* output noise is read at 1 MHz with the probes at rest.

.include spice/afe.spice
.include spice/sensor.spice
.options num_threads=1

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* nominal input of .noise, which reads output noise only
VREF   nref   0      dc 0 ac 1
RREF   nref   0      1meg noisy=0

* controls held after a reset
VCAR   car0   0      {vdd}
VRST   rst0   0      0
VCLP   clp0   0      0
VDEM   dem0   0      {vdd}
VDEN   den0   0      {vdd}
RCAR   car0   CAR    1k
RRST   rst0   RST    1k
RCLP   clp0   CLP    1k
RDEM   dem0   DEM    1k
RDEN   den0   DEN    1k
RTDP   TDP    0      1k
RTDN   TDN    0      1k

* front end with the loop broken, sensor
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OTAP OTAN OUTP OUTN CMC CMC VOP VON PORN afe_core
xsen   PM SP SN 0 sensor dc=0 brownian=0

* loop probes
VTP    OTAP   OUTP   dc 0 ac 0
VTN    OTAN   OUTN   dc 0 ac 0
ITP    0      OTAP   dc 0 ac 0
ITN    0      OTAN   dc 0 ac 0

* post-reset bias, open above a few hertz
RBP    SP     LBP    100meg noisy=0
LBP    LBP    OUTN   1e12
RBN    SN     LBN    100meg noisy=0
LBN    LBN    OUTP   1e12

.control
set num_threads=1
op
let dm_offset_mv = 1000 * (v(OUTP) - v(OUTN))
if abs(dm_offset_mv) > 5
  echo "Error: operating point: V(OUTP) - V(OUTN) is $&dm_offset_mv mV, above 5 mV"
end

* differential loop gain
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 20 10 10meg
set voltage_run = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 20 10 10meg
let v1 = ({$voltage_run}.v(otap) - {$voltage_run}.v(otan)) / 2
let i1 = ({$voltage_run}.i(vtp) - {$voltage_run}.i(vtn)) / 2
let v2 = (v(otap) - v(otan)) / 2
let i2 = (i(vtp) - i(vtn)) / 2
alter @itp[acmag] = 0
alter @itn[acmag] = 0
let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let plateau_hz = -1
let loop_gain_db = -1e3
let carrier_db = -1e3
meas ac plateau_hz when t_deg=0 fall=1
meas ac loop_gain_db find t_db when t_deg=0 fall=1
meas ac carrier_db find t_db at=1meg
if plateau_hz < 0 or loop_gain_db < -900 or carrier_db < -900
  echo "Error: the loop gain's phase never falls through zero, or no gain at 1 MHz"
else
  print plateau_hz loop_gain_db carrier_db
end

* output noise
noise v(OUTP, OUTN) VREF lin 1 1meg 1meg
let out_nv = onoise_spectrum * 1e9
print out_nv
.endc

.end
