asaph-sense amplifier core loop bench
* ----------------------------------------------------------------------------
* ota_loop.sp -- signal-loop phase margin of the drawn amplifier
* ----------------------------------------------------------------------------
*
* The amplifier carries the front end's loads, built here from kit devices
* because this configuration lists the ota cell alone. The loop is broken
* at the amplifier outputs, between OTAP/OTAN and the load side OUTP/OUTN,
* and read by Tian's method as in the stability bench. A loop whose phase at
* 10 Hz is not near 0 deg is reported as an error rather than given a
* margin, so an inverted loop cannot pass.

.include spice/sensor.spice
.options num_threads=1

* ----------------------------------------------------------------------------
* Supply and bias, as the bias cell draws them
* ----------------------------------------------------------------------------

VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

XMREF  IBIAS  IBIAS  0    0    sg13_lv_nmos w=12u l=2u ng=6
XMIB   IB     IBIAS  0    0    sg13_lv_nmos w=10u l=2u ng=5
XMNP   PREF   IBIAS  0    0    sg13_lv_nmos w=4u  l=2u ng=2
XMPD   PREF   PREF   VDD  VDD  sg13_lv_pmos w=8u  l=2u ng=2
XMPV   VOCM   PREF   VDD  VDD  sg13_lv_pmos w=8u  l=2u ng=2
XROCM  VOCM   0      0         rppd w=0.5u l=163u b=0
XCOCM  VOCM   0      cap_cmim  w=26u l=26u

* ----------------------------------------------------------------------------
* Amplifier, loop broken at its outputs
* ----------------------------------------------------------------------------

xota   SP SN OTAP OTAN VOCM IB CMO CMI VDD 0 ota

VTP    OTAP   OUTP   dc 0 ac 0
VTN    OTAN   OUTN   dc 0 ac 0
ITP    0      OTAP   dc 0 ac 0
ITN    0      OTAN   dc 0 ac 0
VTC    CMO    CMI    dc 0

* ----------------------------------------------------------------------------
* Input loads
* ----------------------------------------------------------------------------

* stators and their parasitics, carrier held high
VPM    PM     0      {vdd}
xsen   PM SP SN 0 sensor dc=0 brownian=0

* cancellation (driver), test (test capacitor cell) and feedback capacitors
VPMB   PMB    0      0
VTD    TD     0      0
* each cancellation stator is a series pair (100 fF and 111 fF) whose
* middle node floats in the signal phase, as in the driver cell
XCCP   MP     SP     cap_cmim w=8.11u l=8.11u
XCMP   PMB    MP     cap_cmim w=8.55u l=8.55u
XCCN   MN     SN     cap_cmim w=8.11u l=8.11u
XCMN   PMB    MN     cap_cmim w=8.55u l=8.55u
RMP    MP     0      1g noisy=0
RMN    MN     0      1g noisy=0
XCTP   TD     SP     cap_cmim w=1.77u l=1.77u
XCTN   TD     SN     cap_cmim w=1.77u l=1.77u
XCFP   OUTN   SP     cap_cmim w=8.11u l=8.11u
XCFN   OUTP   SN     cap_cmim w=8.11u l=8.11u

* post-reset bias
RBP    SP     OUTN   100meg noisy=0
RBN    SN     OUTP   100meg noisy=0

* With the inputs tied to the outputs, the all-high state is also a solution,
* and the slow_hot corner lands in it from a cold start. The clamp starts
* every frame near VOCM, so the solver starts there too.
.nodeset v(SP)=0.33 v(SN)=0.33 v(OUTP)=0.33 v(OUTN)=0.33
+ v(xota.FP)=0.68 v(xota.FN)=0.68 v(CMO)=0.43 v(CMI)=0.43 v(xota.TAIL)=0.77

* wiring between the cells, as the front end estimates it
CWSP   SP     0      3f
CWSN   SN     0      3f
CWOP   OUTP   0      10f
CWON   OUTN   0      10f

* ----------------------------------------------------------------------------
* Output loads: the demodulator in phase A
* ----------------------------------------------------------------------------

* With both demodulator controls held high, GA is high and GB low.
XMDA1  OUTP   VDD    DMP  0    sg13_lv_nmos w=10u l=0.2u ng=2
XMDA2  OUTN   VDD    DMN  0    sg13_lv_nmos w=10u l=0.2u ng=2
XMDB1  OUTP   0      DMN  0    sg13_lv_nmos w=10u l=0.2u ng=2
XMDB2  OUTN   0      DMP  0    sg13_lv_nmos w=10u l=0.2u ng=2
CWDP   DMP    0      5f
CWDN   DMN    0      5f
XRDP   DMP    VOP    0         rppd w=1u l=48.4u b=0
XRDN   DMN    VON    0         rppd w=1u l=48.4u b=0
XCD1   VOP    VON    cap_cmim  w=81.6u l=81.6u
XCD2   VON    VOP    cap_cmim  w=81.6u l=81.6u
XCD3   VOP    VON    cap_cmim  w=81.6u l=81.6u
XCD4   VON    VOP    cap_cmim  w=81.6u l=81.6u

.control
set num_threads=1

* operating point
op
let cm_offset_mv = 1000 * (v(SP) - v(VOCM))
let dm_offset_mv = 1000 * (v(OUTP) - v(OUTN))
print cm_offset_mv dm_offset_mv v(SP) v(VOCM) v(OUTP) v(CMO) v(xota.FP) v(xota.TAIL)
if abs(cm_offset_mv) > 5
  echo "Error: operating point: V(SP) - VOCM is $&cm_offset_mv mV, above 5 mV"
end
if abs(dm_offset_mv) > 5
  echo "Error: operating point: V(OUTP) - V(OUTN) is $&dm_offset_mv mV, above 5 mV"
end

* differential loop, probe voltage then probe current
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
ac dec 40 10 10g
set voltage_run = $curplot
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
ac dec 40 10 10g
let v1 = ({$voltage_run}.v(otap) - {$voltage_run}.v(otan)) / 2
let i1 = ({$voltage_run}.i(vtp) - {$voltage_run}.i(vtn)) / 2
let v2 = (v(otap) - v(otan)) / 2
let i2 = (i(vtp) - i(vtn)) / 2
let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let pm_signal_lf_deg = t_deg[0]
let fc = -1
let phase = -1e3
meas ac fc when t_db=0 fall=1
meas ac phase find t_deg when t_db=0 fall=1
let pm_signal_deg = 180 + phase
let pm_signal_fc_mhz = fc / 1e6
let pm_signal_dc_db = t_db[0]
if abs(pm_signal_lf_deg) > 30
  echo "Error: signal loop phase at 10 Hz is $&pm_signal_lf_deg deg, not near 0"
else
  if (fc < 0) | (phase < -900)
    echo "Error: signal loop gain never crosses 0 dB"
  else
    print pm_signal_deg pm_signal_fc_mhz pm_signal_dc_db pm_signal_lf_deg
  end
end
.endc

.end
