asaph-sense supply-good detector bench
* ----------------------------------------------------------------------------
* por.sp -- rising and falling thresholds of the supply-good detector
* ----------------------------------------------------------------------------
*
* The bias and por cells are wired as the front end instances them: the por
* mirrors take their gate from the bias cell's IBIAS diode, and IB is loaded
* by a PMOS diode like the amplifier's bias input. IBIAS comes from a current
* source to VDD that gives its full value from VDD = 0.8 V up and less below,
* as in the start-up bench. PORN is loaded by 5 fF, the sequencer's input
* pin.
*
*   0 to 200 us      VDD ramps 0 to 1.4 V      rise_v, VDD where PORN rises
*   200 to 400 us    VDD ramps 1.4 V to 0      fall_v, VDD where PORN falls
*   420 to 440 us    VDD ramps 0 to 1.08 V     low_hold_pct, PORN at 740 us
*   440 to 740 us    VDD held at 1.08 V        as a share of VDD
*
* Run with ibias = 0, for IBIAS missing, the bench prints only
* nobias_max_pct, the highest that PORN reaches as a share of VDD while VDD
* is above 0.5 V.
*
* A threshold is read where PORN crosses half of VDD: the rising one at the
* last upward crossing of the up-ramp, so that an early glitch at low supply
* cannot stand for it, and PORN must be high at the top of the ramp. A
* measure that fails keeps the -1 that it is given and fails the run.

.options num_threads=1 method=gear reltol=1e-4

.param ibias = 10u
.csparam bias_on = {ibias > 0}

VSUP   VDD    0      pwl(0 0 200u 1.4 400u 0 420u 0 440u 1.08 740u 1.08)

* detector with its reference current
BREF   VDD    IBIAS  I = {ibias} * min(1, max(0, v(VDD) / 0.8))
xbias  IBIAS  IB  VOCM  VCL  VDD 0   bias
xpor   IBIAS  PORN  VDD  0           por
XMIB   IB     IB  VDD  VDD  sg13_lv_pmos w=8u l=0.5u ng=2
CPORN  PORN   0      5f

.control
set num_threads=1
save v(VDD) v(PORN)
tran 50n 740u 0 200n

let ratio = v(PORN) / max(v(VDD), 0.05)

* IBIAS missing: PORN must stay low wherever VDD is above 0.5 V
if bias_on < 0.5
  let above = v(VDD) gt 0.5
  if vecmax(above) < 0.5
    echo "Error: VDD never rose above 0.5 V"
    quit 1
  end
  let nobias_max_pct = 100 * vecmax(ratio * above)
  print nobias_max_pct
  quit 0
end

let top = -1
meas tran top find ratio at=199u
if top < 0.9
  echo "Error: PORN was not high at the top of the up-ramp"
  quit 1
end
let t_rise = -1
let t_fall = -1
meas tran t_rise when ratio=0.5 rise=last from=1u to=200u
meas tran t_fall when ratio=0.5 fall=1 from=200u to=400u
if t_rise < 0 or t_fall < 0
  echo "Error: PORN did not cross half of VDD on the ramps"
  quit 1
end
let rise_v = -1
let fall_v = -1
meas tran rise_v find v(VDD) at=$&t_rise
meas tran fall_v find v(VDD) at=$&t_fall
if rise_v < 0 or fall_v < 0
  echo "Error: VDD at a threshold was not measured"
  quit 1
end
let hyst_mv = 1000 * (rise_v - fall_v)

let low_hold = -1
meas tran low_hold find ratio at=739u
if low_hold < 0
  echo "Error: PORN with VDD held at 1.08 V was not measured"
  quit 1
end
let low_hold_pct = 100 * low_hold

print rise_v fall_v hyst_mv low_hold_pct
.endc

.end
