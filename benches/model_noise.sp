asaph-sense model parameters: output noise of the charge amplifier
* ----------------------------------------------------------------------------
* model_noise.sp -- differential output noise at 1 MHz from .noise
* ----------------------------------------------------------------------------
*
* The noise bench's operating point, just after a reset with PM high, and
* its 100 MOhm bias across each reset switch. The output noise is read at
* 1 MHz and referred to the input with the model's Cfb and Vc.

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

* front end and sensor
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN OUTP OUTN CMC CMC VOP VON PORN afe_core
xsen   PM SP SN 0 sensor dc=0 brownian=0

* post-reset bias
RBP    SP     OUTN   100meg noisy=0
RBN    SN     OUTP   100meg noisy=0

.control
set num_threads=1
op
let dm_offset_mv = 1000 * (v(OUTP) - v(OUTN))
if abs(dm_offset_mv) > 5
  echo "Error: operating point: V(OUTP) - V(OUTN) is $&dm_offset_mv mV, above 5 mV"
end
noise v(OUTP, OUTN) VREF lin 1 1meg 1meg
let out_nv = onoise_spectrum * 1e9
print out_nv
.endc

.end
