asaph-sense noise bench
* ----------------------------------------------------------------------------
* noise.sp -- input-referred noise at the carrier from .noise
* ----------------------------------------------------------------------------
*
* The operating point is the one just after a reset: reset open, PM high.
* A noiseless 100 MOhm across each reset switch carries the input pair's gate
* current so the inputs sit at VOCM, as a transient one cycle after a reset
* shows. Noise is read differentially at the amplifier outputs at 1 MHz and
* referred to the input through the corner's own Cfb and Vc. .noise sees no
* clocked behaviour, so the figure is an estimate. The current in each
* 100 MOhm resistor is the net leakage into that input node, read with PM
* held high and again with PM held low.
*
* The noise plot is written to noise_contributions.raw, and the post script
* prints the input pair's share of the output noise power as pair_pct. The
* pair is found in the simulated netlist by its gates, so the figure holds
* for the extracted amplifier, whose devices are renumbered. Printing the
* plot instead would put every contribution in the log as a figure.

.include spice/afe.spice
.include spice/sensor.spice
.options num_threads=1

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
.param ibias = 10u
IREF   VDD    IBIAS  {ibias}

* nominal input of .noise, which reads output noise only
VREF   nref   0      dc 0 ac 1
RREF   nref   0      1meg noisy=0

* controls held after a reset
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

.control
set num_threads=1
op
let cm_offset_mv = 1000 * (v(SP) - v(xafe.vocm))
let dm_offset_mv = 1000 * (v(OUTP) - v(OUTN))
let vc = v(PM) / 2
set op_plot = $curplot
let supply = v(vsup)
set supply = "$&supply"
let leak_high_pa = 1e12 * (v(SP) - v(OUTN)) / 100e6
let leak_high_n_pa = 1e12 * (v(SN) - v(OUTP)) / 100e6
print cm_offset_mv dm_offset_mv vc
if abs(cm_offset_mv) > 5
  echo "Error: operating point: V(SP) - VOCM is $&cm_offset_mv mV, above 5 mV"
end
if abs(dm_offset_mv) > 5
  echo "Error: operating point: V(OUTP) - V(OUTN) is $&dm_offset_mv mV, above 5 mV"
end

* input leakage with PM low
alter vcar dc = 0
op
let leak_low_pa = 1e12 * (v(SP) - v(OUTN)) / 100e6
let leak_low_n_pa = 1e12 * (v(SN) - v(OUTP)) / 100e6
let leak_high_pa = {$op_plot}.leak_high_pa
let leak_high_n_pa = {$op_plot}.leak_high_n_pa
let leak_pa = abs(leak_high_pa)
foreach other leak_high_n_pa leak_low_pa leak_low_n_pa
  let next = abs($other)
  let leak_pa = (leak_pa + next + abs(leak_pa - next)) / 2
end
print leak_high_pa leak_low_pa leak_pa
alter vcar dc = $supply

ac lin 1 1meg 1meg
let cfb = abs(imag(i(VFON))) / (2 * pi * 1e6)
let cfb_ff = cfb * 1e15
set ac_plot = $curplot
print cfb_ff

* The trailing 1 keeps every device's contribution in the noise plot.
noise v(OUTP, OUTN) VREF lin 1 1meg 1meg 1
let out_nv = onoise_spectrum * 1e9
let in_zf = onoise_spectrum * {$ac_plot}.cfb / {$op_plot}.vc * 1e21
print out_nv in_zf

* every contribution, for the input pair's share
set filetype = ascii
write noise_contributions.raw

* input-referred density from 10 kHz to 10 MHz, for the datasheet's plot
noise v(OUTP, OUTN) VREF dec 10 10k 10meg 1
setplot previous
let in_zf_spectrum = onoise_spectrum * {$ac_plot}.cfb / {$op_plot}.vc * 1e21
wrdata noise_spectrum.dat in_zf_spectrum
.endc

.end
