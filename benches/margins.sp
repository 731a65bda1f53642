asaph-sense first-stage margins bench
* ----------------------------------------------------------------------------
* margins.sp -- first-stage saturation margins, amplify and reset
* ----------------------------------------------------------------------------
*
* Run as a command bench through scripts/first_stage.tcl, which sets the list
* first_stage from the simulated amplifier netlist before this control block
* runs. The loops are closed and the operating points are those of the
* stability bench: reset open with the post-reset bias, then reset closed.
* Each device's Vds - vdss is echoed, and the script prints the smallest as
* sat_margin_mv and sat_margin_reset_mv. PSP reports vds and vdss with the
* drain on the conducting side, so a finger whose extracted drain and source
* are swapped reads the same.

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

* front end and sensor
xafe   VDD 0 IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN OUTP OUTN CMC CMC VOP VON PORN afe_core
.param delta = 0
xsen   PM SP SN 0 sensor dc={delta} brownian=0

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

foreach device $first_stage
  let margin = 1e6
  let margin = 1000 * (@n.xafe.xota.{$device}[vds] - @n.xafe.xota.{$device}[vdss])
  if margin > 999e3
    echo "Error: margin of $device not read"
  end
  echo "device_margin sat_margin_mv $device $&margin"
end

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

foreach device $first_stage
  let margin = 1e6
  let margin = 1000 * (@n.xafe.xota.{$device}[vds] - @n.xafe.xota.{$device}[vdss])
  if margin > 999e3
    echo "Error: margin of $device not read"
  end
  echo "device_margin sat_margin_reset_mv $device $&margin"
end
.endc

.end
