asaph-sense stability bench
* ----------------------------------------------------------------------------
* stability.sp -- loop gain by Tian's method, amplify and reset
* ----------------------------------------------------------------------------
*
* The differential loop is broken at the amplifier outputs, between
* OTAP/OTAN and the feedback and demodulator side OUTP/OUTN, with the two
* probes driven in opposite phase. The circuit is symmetric, so half the
* difference of the two sides is the half circuit's probe reading. The
* common-mode loop closes inside the amplifier, so it is broken between the
* common-mode feedback amplifier's output CMO and the load gates CMI. Each
* loop takes two runs, one driving the probe voltage and one the probe
* current. A differential loop whose phase at 10 Hz is not near 0 deg is
* reported as an error rather than given a margin, so an inverted loop
* cannot pass.
*
* With the CMFB held open at CMI, the output common mode returns to the
* inputs (100 MOhm and Cfb) and moves the tail current, which drives FP and
* FN in common mode with a gain well above 1. The common-mode return ratio
* therefore starts near -180 deg, and 180 deg plus the crossover phase is
* still its margin. A reversed CMFB cannot pass either way, because it rails
* the output common mode and fails the operating-point check above.

.include spice/afe.spice
.include spice/sensor.spice
.options num_threads=1

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls held after a reset, or with the reset closed
VCAR   car0   0      {vdd}
VRST   rst0   0      0
VCLP   clp0   0      0
VDEM   dem0   0      {vdd}
VDEN   den0   0      {vdd}
VTDP   tdp0   0      0
VTDN   tdn0   0      0
RCAR   car0   CAR    1k
RRST   rst0   RST    1k
RCLP   clp0   CLP    1k
RDEM   dem0   DEM    1k
RDEN   den0   DEN    1k
RTDP   tdp0   TDP    1k
RTDN   tdn0   TDN    1k

* front end with the loop broken, sensor
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OTAP OTAN OUTP OUTN CMO CMI VOP VON PORN afe_core
.param delta = 0
xsen   PM SP SN 0 sensor dc={delta} brownian=0

* loop probes
VTP    OTAP   OUTP   dc 0 ac 0
VTN    OTAN   OUTN   dc 0 ac 0
ITP    0      OTAP   dc 0 ac 0
ITN    0      OTAN   dc 0 ac 0
VTC    CMO    CMI    dc 0 ac 0
ITC    0      CMO    dc 0 ac 0

* post-reset bias
RBP    SP     OUTN   100meg noisy=0
RBN    SN     OUTP   100meg noisy=0

.control
set num_threads=1

* amplify configuration
op
let cm_offset_mv = 1000 * (v(SP) - v(xafe.vocm))
let dm_offset_mv = 1000 * (v(OUTP) - v(OUTN))
let supply = v(vsup)
set supply = "$&supply"
print cm_offset_mv dm_offset_mv
if abs(cm_offset_mv) > 5
  echo "Error: operating point: V(SP) - VOCM is $&cm_offset_mv mV, above 5 mV"
end
if abs(dm_offset_mv) > 5
  echo "Error: operating point: V(OUTP) - V(OUTN) is $&dm_offset_mv mV, above 5 mV"
end

* amplify, differential
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
alter @itp[acmag] = 0
alter @itn[acmag] = 0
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
alter @itp[acmag] = 0
alter @itn[acmag] = 0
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
  let pm_signal_deg = -1e3
else
  if (fc < 0) | (phase < -900)
    echo "Error: signal loop gain never crosses 0 dB"
    let pm_signal_deg = -1e3
  else
    print pm_signal_deg pm_signal_fc_mhz pm_signal_dc_db pm_signal_lf_deg
  end
end
set pm_signal_plot = $curplot

* amplify, common mode
alter @vtc[acmag] = 1
ac dec 40 10 10g
set voltage_run = $curplot
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 10 10g
let v1 = {$voltage_run}.v(cmo)
let i1 = {$voltage_run}.i(vtc)
let v2 = v(cmo)
let i2 = i(vtc)
alter @itc[acmag] = 0
let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
if t_deg[0] > 90
  let t_deg = t_deg - 360
end
let pm_cmfb_lf_deg = t_deg[0]
let fc = -1
let phase = -1e3
meas ac fc when t_db=0 fall=1
meas ac phase find t_deg when t_db=0 fall=1
let pm_cmfb_deg = 180 + phase
let pm_cmfb_fc_mhz = fc / 1e6
let pm_cmfb_dc_db = t_db[0]
if (abs(pm_cmfb_lf_deg) > 30) & (abs(pm_cmfb_lf_deg + 180) > 30)
  echo "Error: common-mode loop phase at 10 Hz is $&pm_cmfb_lf_deg deg, neither near 0 nor near -180"
  let pm_cmfb_deg = -1e3
else
  if (fc < 0) | (phase < -900)
    echo "Error: common-mode loop gain never crosses 0 dB"
    let pm_cmfb_deg = -1e3
  else
    print pm_cmfb_deg pm_cmfb_fc_mhz pm_cmfb_dc_db pm_cmfb_lf_deg
  end
end
set pm_cmfb_plot = $curplot

* reset closed
alter vrst dc = $supply
op
let reset_cm_offset_mv = 1000 * (v(SP) - v(xafe.vocm))
let reset_dm_offset_mv = 1000 * (v(OUTP) - v(OUTN))
print reset_cm_offset_mv reset_dm_offset_mv

* With the reset closed the inputs sit on the outputs, so V(SP) - VOCM is
* the amplifier's own output common-mode error, which the start-up row
* holds to 20 mV. A latched amplifier reads hundreds of millivolts.
if abs(reset_cm_offset_mv) > 20
  echo "Error: reset operating point: V(SP) - VOCM is $&reset_cm_offset_mv mV, above 20 mV"
end
if abs(reset_dm_offset_mv) > 5
  echo "Error: reset operating point: V(OUTP) - V(OUTN) is $&reset_dm_offset_mv mV, above 5 mV"
end

* reset, differential
alter @vtp[acmag] = 1
alter @vtn[acmag] = 1
alter @vtn[acphase] = 180
alter @itp[acmag] = 0
alter @itn[acmag] = 0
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
alter @itp[acmag] = 0
alter @itn[acmag] = 0
let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let pm_reset_dm_lf_deg = t_deg[0]
let fc = -1
let phase = -1e3
meas ac fc when t_db=0 fall=1
meas ac phase find t_deg when t_db=0 fall=1
let pm_reset_dm_deg = 180 + phase
let pm_reset_dm_fc_mhz = fc / 1e6
let pm_reset_dm_dc_db = t_db[0]
if abs(pm_reset_dm_lf_deg) > 30
  echo "Error: reset differential loop phase at 10 Hz is $&pm_reset_dm_lf_deg deg, not near 0"
  let pm_reset_dm_deg = -1e3
else
  if (fc < 0) | (phase < -900)
    echo "Error: reset differential loop gain never crosses 0 dB"
    let pm_reset_dm_deg = -1e3
  else
    print pm_reset_dm_deg pm_reset_dm_fc_mhz pm_reset_dm_dc_db pm_reset_dm_lf_deg
  end
end
set pm_reset_dm_plot = $curplot

* reset, common mode
alter @vtc[acmag] = 1
ac dec 40 10 10g
set voltage_run = $curplot
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 10 10g
let v1 = {$voltage_run}.v(cmo)
let i1 = {$voltage_run}.i(vtc)
let v2 = v(cmo)
let i2 = i(vtc)
alter @itc[acmag] = 0
let t = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
if t_deg[0] > 90
  let t_deg = t_deg - 360
end
let pm_reset_cm_lf_deg = t_deg[0]
let fc = -1
let phase = -1e3
meas ac fc when t_db=0 fall=1
meas ac phase find t_deg when t_db=0 fall=1
let pm_reset_cm_deg = 180 + phase
let pm_reset_cm_fc_mhz = fc / 1e6
let pm_reset_cm_dc_db = t_db[0]
if (abs(pm_reset_cm_lf_deg) > 30) & (abs(pm_reset_cm_lf_deg + 180) > 30)
  echo "Error: reset common-mode loop phase at 10 Hz is $&pm_reset_cm_lf_deg deg, neither near 0 nor near -180"
  let pm_reset_cm_deg = -1e3
else
  if (fc < 0) | (phase < -900)
    echo "Error: reset common-mode loop gain never crosses 0 dB"
    let pm_reset_cm_deg = -1e3
  else
    print pm_reset_cm_deg pm_reset_cm_fc_mhz pm_reset_cm_dc_db pm_reset_cm_lf_deg
  end
end
set pm_reset_cm_plot = $curplot

* lower of the two reset loops
let pm_reset_dm = {$pm_reset_dm_plot}.pm_reset_dm_deg
let pm_reset_deg = (pm_reset_dm + pm_reset_cm_deg - abs(pm_reset_dm - pm_reset_cm_deg)) / 2
if pm_reset_deg > -900
  print pm_reset_deg
end
.endc

.end
