asaph-sense whole-chain bench
* ----------------------------------------------------------------------------
* chain.sp -- sequencer and front end demodulating a 5 fF step
* ----------------------------------------------------------------------------
*
* The supply ramps up in 5 us and RST_N is released at 6 us, so the first
* frame's reset comes from the sequencer itself. delta C is held at 0, then
* stepped to 5 fF while the second frame's reset is closed. Each level is the
* filtered output averaged over one whole frame of 24 carrier periods, from
* the start of the demodulator's run to its start in the next frame, so the
* hold and the reset are in, as a converter after the front end sees them.
* The first frame gives the 0 fF level, and the third the 5 fF level. The
* step between the levels is judged against the corner's own
* Vc * delta C / Cfb.
*
* The inputs float from the opening of a reset to the closing of the next
* clamp. Their common mode is read with PM low 600 ns after the demodulator
* starts, once PM has left its mid-supply park, and 20 ns before the clamp
* closes, and the difference is scaled to the whole floating time, which
* gives the drift of one frame.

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
xseq   CLK RST_N PORN TEST CAR RST CLP TDP TDN DEM DEN VDD 0 sequencer
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON PORN afe
xsen   PM SP SN DC 0 sensor_moving brownian=0
VDC    DC     0      pwl(0 0 34.1u 0 34.3u 5)

* Cfb probe: 100 mV step on one plate, charge into the other
xcfb   FSP FSN FOP FON 0 0 FVOCM VDD 0 feedback
VFSP   FSP    0      pwl(0 0.35 16u 0.35 16.01u 0.45)
VFSN   FSN    0      0.35
VFOP   FOP    0      0.35
VFON   FON    0      0.35
VFOCM  FVOCM  0      0.35

.control
set num_threads=1
save v(PM) v(VOP) v(VON) v(SP) v(SN) v(RST) v(CLP) v(DEN) i(VFON)
tran 0.5n 86u 0 10n
let vout = v(VOP) - v(VON)
let cm = (v(SP) + v(SN)) / 2

* ----------------------------------------------------------------------------
* Frames
* ----------------------------------------------------------------------------

* resets
let release_1 = -1
let release_2 = -1
let release_3 = -1
let close_2 = -1
let close_3 = -1
let close_4 = -1
meas tran release_1 when v(RST)=0.5 fall=1 from=6u
meas tran release_2 when v(RST)=0.5 fall=2 from=6u
meas tran release_3 when v(RST)=0.5 fall=3 from=6u
meas tran close_2 when v(RST)=0.5 rise=2 from=6u
meas tran close_3 when v(RST)=0.5 rise=3 from=6u
meas tran close_4 when v(RST)=0.5 rise=4 from=6u
if release_1 < 0 or release_2 < 0 or release_3 < 0 or close_2 < 0 or close_3 < 0 or close_4 < 0
  echo "Error: fewer than three whole frames in the run"
end
let frame_us = 1e6 * (close_3 - close_2)
let release_us = 1e6 * release_1

* level windows, whole frames from one start of the demodulator to the next
let run_1 = -1
let run_2 = -1
let run_3 = -1
let run_4 = -1
meas tran run_1 when v(DEN)=0.5 rise=1 from=$&release_1
meas tran run_2 when v(DEN)=0.5 rise=2 from=$&release_1
meas tran run_3 when v(DEN)=0.5 rise=3 from=$&release_1
meas tran run_4 when v(DEN)=0.5 rise=4 from=$&release_1
if run_1 < 0 or run_2 < 0 or run_3 < 0 or run_4 < 0
  echo "Error: a level window has no whole frame in the run"
end
let level_0_start = run_1
let level_0_end = run_2
let level_5_start = run_3
let level_5_end = run_4

* The step must fall inside the second frame's reset, with the clamp open,
* which the demodulator's hold spans.
* A control at rest can read a few nanovolts below zero, so a read that
* failed is told by the -1 that it keeps.
let reset_at_step = -1
let clamp_at_step = -1
let held_at_step = -1
meas tran reset_at_step find v(RST) at=34.2u
meas tran clamp_at_step find v(CLP) at=34.2u
meas tran held_at_step find v(DEN) at=34.2u
if reset_at_step < -0.5 or clamp_at_step < -0.5 or held_at_step < -0.5
  echo "Error: the controls at the delta C step were not measured"
end
if reset_at_step < 0.5 or clamp_at_step > 0.5 or held_at_step > 0.5 or close_2 > 34.1u or release_2 < 34.3u
  echo "Error: the delta C step does not fall inside the second frame's reset"
end
if level_0_start < release_1 or level_0_end < 34.3u or level_0_end > release_3 or level_5_start < release_3 or level_5_end < close_4
  echo "Error: the level windows are not the first and third frames"
end

* Each window must hold 24 whole carrier periods with one reset and one
* hold inside.
let level_0_periods = 1e6 * (level_0_end - level_0_start)
let level_5_periods = 1e6 * (level_5_end - level_5_start)
if abs(level_0_periods - 24) > 0.01 or abs(level_5_periods - 24) > 0.01
  echo "Error: a level window does not hold one whole frame"
end
let level_0_inner = level_0_start + 5n
let level_0_outer = level_0_end - 5n
let level_5_inner = level_5_start + 5n
let level_5_outer = level_5_end - 5n
let reset_0 = -1
let held_0 = -1
let reset_5 = -1
let held_5 = -1
meas tran reset_0 max v(RST) from=$&level_0_inner to=$&level_0_outer
meas tran held_0 min v(DEN) from=$&level_0_inner to=$&level_0_outer
meas tran reset_5 max v(RST) from=$&level_5_inner to=$&level_5_outer
meas tran held_5 min v(DEN) from=$&level_5_inner to=$&level_5_outer
if reset_0 < 0.5 or reset_5 < 0.5
  echo "Error: a level window holds no reset"
end
if held_0 > 0.5 or held_5 > 0.5
  echo "Error: a level window holds no demodulator hold"
end

* ----------------------------------------------------------------------------
* Step
* ----------------------------------------------------------------------------

let level_0 = 1e9
let level_5 = 1e9
let pm_high = 1e9
let pm_low = 1e9
let cfb_charge = 1e9
meas tran level_0 avg vout from=$&level_0_start to=$&level_0_end
meas tran level_5 avg vout from=$&level_5_start to=$&level_5_end
meas tran pm_high avg v(PM) from=30.6u to=30.9u
meas tran pm_low avg v(PM) from=30.1u to=30.4u
meas tran cfb_charge integ i(VFON) from=15.9u to=16.5u
if pm_high > 1e8 or pm_low > 1e8 or cfb_charge > 1e8 or level_0 > 1e8 or level_5 > 1e8
  echo "Error: a level, carrier or Cfb measure found nothing"
end
let vc = (pm_high - pm_low) / 2
let cfb = abs(cfb_charge) / 0.1
let ideal_mv = 1000 * vc * 5e-15 / cfb
let step_mv = 1000 * (level_5 - level_0)
let step_pct = 100 * step_mv / ideal_mv
let cfb_ff = cfb * 1e15
let vc_mv = vc * 1000
let level_0_us = 1e6 * level_0_start
let level_5_us = 1e6 * level_5_start
print release_us frame_us level_0_us level_0_periods level_5_us level_5_periods
print vc_mv cfb_ff ideal_mv step_mv step_pct

* ----------------------------------------------------------------------------
* Drift of the input common mode over each frame
* ----------------------------------------------------------------------------

let drift_mv = 0
foreach frame 1 2 3
  let opened = release_$frame
  let running = run_$frame
  let clamped = -1
  meas tran clamped when v(CLP)=0.5 rise=1 from=$&opened
  if clamped < 0
    echo "Error: no clamp closes after frame $frame"
  end
  let first = running + 600n
  let last = clamped - 20n
  let cm_first = -1
  let cm_last = -1
  meas tran cm_first find cm at=$&first
  meas tran cm_last find cm at=$&last
  if cm_first < 0 or cm_last < 0
    echo "Error: the input common mode of frame $frame was not found"
  end
  let drift_$frame = 1000 * (cm_last - cm_first) * (clamped - opened) / (last - first)
  let size = abs(1000 * (cm_last - cm_first) * (clamped - opened) / (last - first))
  let drift_mv = (drift_mv + size + abs(drift_mv - size)) / 2
end
print drift_1 drift_2 drift_3 drift_mv

* filtered output, for the datasheet's step-response plot
wrdata chain_vout.dat vout
.endc

.end
