asaph-sense whole-chain bench
* ----------------------------------------------------------------------------
* chain.sp -- sequencer and front end demodulating a 5 fF step
* ----------------------------------------------------------------------------
*
* The supply ramps up in 5 us and RST_N is released at 6 us, so the first
* frame's reset comes from the sequencer itself. delta C is held at 0, then
* stepped to 5 fF at 22 us. Each level is the filtered output averaged over
* two whole periods once the low-pass has settled, and the step between them
* is judged against the corner's own Vc * delta C / Cfb. The first reset must
* open by 12 us, eight low-pass time constants before the first level.

.include spice/afe.spice
.include spice/sensor.spice
.include spice/sequencer.spice
.options num_threads=1 method=gear reltol=1e-4

* supply ramp and reference
VSUP   vsup   0      pwl(0 0 5u {vdd})
RSUP   vsup   VDD    1
BREF   VDD    IBIAS  I = 10u * min(1, max(0, v(VDD) / 0.8))

* clock and pins through 1 kOhm
VCLK   clk0   0      pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
VRSTN  rstn0  0      pwl(0 0 6u 0 6.001u {vdd})
VTEST  test0  0      0
RCLK   clk0   CLK    1k
RRSTN  rstn0  RST_N  1k
RTEST  test0  TEST   1k

* sequencer, front end and sensor
xseq   CLK RST_N PORN TEST CAR RST CLP TDP TDN DEM DEN sequencer
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
xsen   PM SP SN DC 0 sensor_moving brownian=0
VDC    DC     0      pwl(0 0 22u 0 22.5u 5)

* Cfb probe: 100 mV step on one plate, charge into the other
xcfb   FSP FSN FOP FON 0 0 FVOCM VDD 0 feedback
VFSP   FSP    0      pwl(0 0.35 16u 0.35 16.01u 0.45)
VFSN   FSN    0      0.35
VFOP   FOP    0      0.35
VFON   FON    0      0.35
VFOCM  FVOCM  0      0.35

.control
set num_threads=1
save v(PM) v(VOP) v(VON) v(RST) v(CLP) v(DEN) i(VFON)
tran 0.5n 34u 0 2n
let vout = v(VOP) - v(VON)
meas tran release when v(RST)=0.6 fall=1 from=6u to=12u
meas tran reset_late max v(RST) from=12u to=34u
meas tran held_min min v(DEN) from=20u to=34u
meas tran level_0 avg vout from=20u to=22u
meas tran level_5 avg vout from=32u to=34u
meas tran pm_high avg v(PM) from=30.6u to=30.9u
meas tran pm_low avg v(PM) from=30.1u to=30.4u
meas tran cfb_charge integ i(VFON) from=15.9u to=16.5u
let vc = (pm_high - pm_low) / 2
let cfb = abs(cfb_charge) / 0.1
let ideal_mv = 1000 * vc * 5e-15 / cfb
let step_mv = 1000 * (level_5 - level_0)
let step_pct = 100 * step_mv / ideal_mv
let release_us = release * 1e6
let cfb_ff = cfb * 1e15
let vc_mv = vc * 1000
print release_us vc_mv cfb_ff ideal_mv step_mv step_pct

* the levels need the first reset open 8 us ahead, with no reset or hold after it
if reset_late > 0.6
  echo "Error: a reset falls inside the level windows"
end
if held_min < 0.6
  echo "Error: the demodulator is held inside the level windows"
end
.endc

.end
