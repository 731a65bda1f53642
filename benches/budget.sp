asaph-sense noise budget bench
* ----------------------------------------------------------------------------
* budget.sp -- operating point and noise runs of the worked budget
* ----------------------------------------------------------------------------
*
* Run as a command bench through scripts/budget.tcl, which sets the lists
* budget_mos, budget_res and budget_cap to the ngspice names of the devices
* that the budget reads, ahead of this control block. The set-up is the noise
* bench's: reset open, PM high, a noiseless 100 MOhm across each reset switch.
* Each device's operating point is echoed as one line, and the script works
* the budget from those lines alone. The two noise plots are written out for
* the cross-check and the baseband figures.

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

* controls held after a reset, demodulator in one phase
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

* front end and sensor
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN OUTP OUTN CMC CMC VOP VON PORN afe_core
.param delta = 0
xsen   PM SP SN 0 sensor dc={delta} brownian=0

* post-reset bias
RBP    SP     OUTN   100meg noisy=0
RBN    SN     OUTP   100meg noisy=0

* Cfb probe
xcfb   FSP FSN FOP FON 0 0 FVOCM VDD 0 feedback
VFSP   FSP    0      dc 0.35 ac 1
VFSN   FSN    0      0.35
VFOP   FOP    0      0.35
VFON   FON    0      0.35
VFOCM  FVOCM  0      0.35

* Low-pass resistor probe. A second demodulator on its own supply, switched
* to OUTP, carries 2 uA from RIP to RVP, and R is read across XR1 alone.
VRS    rvdd   0      {vdd}
VRG    rvdd   RGATE  0
VRIP   RIP    0      0.40
VRIN   RIN    0      0.35
VRVN   RVN    0      0.35
VRAM   RVP    RVX    0
IRC    RVX    0      2u
xrc    RIP RIN RGATE RGATE RVP RVN rvdd 0 demod

.control
set num_threads=1

* operating point
op
let cm_offset_mv = 1000 * (v(SP) - v(xafe.vocm))
let dm_offset_mv = 1000 * (v(OUTP) - v(OUTN))
let vc = v(PM) / 2
let rc_ohm = (v(xrc.dmp) - v(RVP)) / i(VRAM)
set op_plot = $curplot
print cm_offset_mv dm_offset_mv vc rc_ohm
if abs(cm_offset_mv) > 5
  echo "Error: operating point: V(SP) - VOCM is $&cm_offset_mv mV, above 5 mV"
end
if abs(dm_offset_mv) > 5
  echo "Error: operating point: V(OUTP) - V(OUTN) is $&dm_offset_mv mV, above 5 mV"
end

* A failed read leaves no vector, and unlet makes sure that an empty field,
* not the last device's value, shows it.
foreach device $budget_mos
  unlet ids gm gmb gds sid sfl sig cigid sigs sigd cgg cgd cgsol cgdol cjs cjd cds
  let ids = @n.{$device}[ids]
  let gm = @n.{$device}[gm]
  let gmb = @n.{$device}[gmb]
  let gds = @n.{$device}[gds]
  let sid = @n.{$device}[sid]
  let sfl = @n.{$device}[sfl]
  let sig = @n.{$device}[sig]
  let cigid = @n.{$device}[cigid]
  let sigs = @n.{$device}[sigs]
  let sigd = @n.{$device}[sigd]
  let cgg = @n.{$device}[cgg]
  let cgd = @n.{$device}[cgd]
  let cgsol = @n.{$device}[cgsol]
  let cgdol = @n.{$device}[cgdol]
  let cjs = @n.{$device}[cjs]
  let cjd = @n.{$device}[cjd]
  let cds = @n.{$device}[cds]
  echo "mos $device ids $&ids gm $&gm gmb $&gmb gds $&gds sid $&sid sfl $&sfl sig $&sig cigid $&cigid sigs $&sigs sigd $&sigd cgg $&cgg cgd $&cgd cgsol $&cgsol cgdol $&cgdol cjs $&cjs cjd $&cjd cds $&cds"
end
foreach device $budget_res
  unlet r_dc
  let r_dc = @n.{$device}[r_dc]
  echo "res $device r $&r_dc"
end
foreach device $budget_cap
  unlet capacitance
  let capacitance = @c.{$device}[capacitance]
  echo "cap $device c $&capacitance"
end

* Cfb
ac lin 1 1meg 1meg
let cfb = abs(imag(i(VFON))) / (2 * pi * 1e6)
let cfb_ff = cfb * 1e15
set ac_plot = $curplot
print cfb_ff

* carrier noise, as the noise bench reads it
noise v(OUTP, OUTN) VREF lin 1 1meg 1meg 1
let out_nv = onoise_spectrum * 1e9
let in_zf = onoise_spectrum * {$ac_plot}.cfb / {$op_plot}.vc * 1e21
print out_nv in_zf
set filetype = ascii
write noise_carrier.raw

* baseband noise with the switches static
noise v(VOP, VON) VREF lin 1 10k 10k 1
let static_nv = onoise_spectrum * 1e9
print static_nv
write noise_baseband.raw
.endc

.end
