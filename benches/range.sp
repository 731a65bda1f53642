asaph-sense input range bench
* ----------------------------------------------------------------------------
* range.sp -- first stage through the uncancelled carrier step
* ----------------------------------------------------------------------------
*
* The front end is built from its cells here so that the cancellation plates
* can be held still: one driver moves PM and has its own plates on VSS, a
* second driver held high carries the plates on SP and SN. The full stator
* step then reaches the inputs at every PM edge. Two runs cover the range.
* In the first the driver parks PM at mid-supply through the reset, as in
* operation, so the inputs swing both ways about their reset level. In the
* second its enable is held high, so the reset sees PM high and the inputs
* fall by the whole step, the low end of the plan's input range. Each
* first-stage device's lowest Vds - vdss after the release of the reset,
* over both runs, is echoed.

* Run as a command bench through scripts/first_stage.tcl, which sets the list
* first_stage from the simulated amplifier netlist before this control block
* runs and prints the smallest margin as range_margin_mv.

.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-4

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls, with a held carrier and enable for the cancellation driver
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls
VHOLD  hold0  0      {vdd}
RHOLD  hold0  CARH   1k

* driver enable, parked (1) or held high (0)
.param park = 1
BPARK  DENP   0      V = {park} > 0.5 ? v(DEN) : {vdd}

* front end with the cancellation held
xbias  IBIAS IB VOCM VCL VDD 0               bias
xdrive CAR RST CLP VCL DENP PM VMID 0 0 VDD 0      driver
xhold  CARH RST CLP VCL CARH PMH VMIDH SP SN VDD 0 driver
xtest  TDP TDN DEN VMID SP SN VDD 0                testcap
xota   SP SN OUTP OUTN VOCM IB CMC CMC VDD 0 ota
xfb    SP SN OUTP OUTN RST CLP VCL VDD 0     feedback
xdemod OUTP OUTN DEM DEN VOP VON VDD 0       demod
xpor   IBIAS PORN VDD 0                      por
CWSP   SP     0      3f
CWSN   SN     0      3f
CWOP   OUTP   0      10f
CWON   OUTN   0      10f

* sensor at full scale
xsen   PM SP SN 0 sensor dc=5 brownian=0

.control
set num_threads=1
let failed = 0

foreach park 1 0
  alterparam park = $park
  reset
  save v(PM) v(SP) v(SN) v(VOCM)
  foreach device $first_stage
    save @n.xota.{$device}[vds] @n.xota.{$device}[vdss]
  end
  tran 0.5n 6.6u 0 1n

  * input common mode in each carrier phase
  let vcm_in = (v(SP) + v(SN)) / 2 - v(VOCM)
  let cm_pm_high = -1e3
  let cm_pm_low = -1e3
  meas tran cm_pm_high find vcm_in at=5.45u
  meas tran cm_pm_low find vcm_in at=5.95u
  if (cm_pm_high < -100) | (cm_pm_low < -100)
    echo "Error: input common mode not measured in the run with park $park"
    let failed = 1
  end
  set run_$park = $curplot
end

* highest input level of the parked run, lowest of the held run
let cm_pm_high_mv = 1000 * {$run_1}.cm_pm_high
let cm_pm_low_mv = 1000 * {$run_0}.cm_pm_low

* lowest margin of each first-stage device after the release of the reset,
* the worse of the two runs
* A failed meas keeps its 1e6, so each run is checked before the worse is
* taken.
foreach device $first_stage
  set lowest = 1e6
  foreach runplot $run_1 $run_0
    setplot $runplot
    let margin = 1000 * (@n.xota.{$device}[vds] - @n.xota.{$device}[vdss])
    let low = 1e6
    meas tran low min margin from=2.05u to=6.6u
    if low > 999e3
      echo "Error: margin of $device not measured in $runplot"
      let failed = 1
    end
    let both = ($lowest + low - abs($lowest - low)) / 2
    set lowest = "$&both"
  end
  echo "device_margin range_margin_mv $device $lowest"
end

if failed = 0
  print cm_pm_high_mv cm_pm_low_mv
end
.endc

.end
