asaph-sense input range bench
* ----------------------------------------------------------------------------
* range.sp -- first stage through the uncancelled carrier step
* ----------------------------------------------------------------------------
*
* The front end is built from its cells here so that the cancellation plates
* can be held still: one driver moves PM and has its own plates on VSS, a
* second driver held high carries the plates on SP and SN. The full stator
* step then reaches the inputs at every PM edge. The smallest drain-source
* margin over vdss of the first-stage devices is taken over the whole run
* after the release of the reset.

.include spice/sensor.spice
.include benches/controls.spice
.options num_threads=1 method=gear reltol=1e-4

* supply and reference
VSUP   vsup   0      {vdd}
RSUP   vsup   VDD    1
IREF   VDD    IBIAS  10u

* controls, with a held carrier for the cancellation driver
xctl   CAR RST CLP DEM DEN TDP TDN 0 controls
VHOLD  hold0  0      {vdd}
RHOLD  hold0  CARH   1k

* front end with the cancellation held
xbias  IBIAS IB VOCM VCL VDD 0               bias
xdrive CAR PM 0 0 VDD 0                      driver
xhold  CARH PMH SP SN VDD 0                  driver
xtest  TDP TDN SP SN VDD 0                   testcap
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
save v(PM) v(SP) v(SN) v(VOCM)
+ @n.xota.xmp0.nsg13_lv_pmos[vds] @n.xota.xmp0.nsg13_lv_pmos[vdss]
+ @n.xota.xmp1.nsg13_lv_pmos[vds] @n.xota.xmp1.nsg13_lv_pmos[vdss]
+ @n.xota.xmp2.nsg13_lv_pmos[vds] @n.xota.xmp2.nsg13_lv_pmos[vdss]
+ @n.xota.xmp3.nsg13_lv_pmos[vds] @n.xota.xmp3.nsg13_lv_pmos[vdss]
+ @n.xota.xmp4.nsg13_lv_pmos[vds] @n.xota.xmp4.nsg13_lv_pmos[vdss]
+ @n.xota.xmn1.nsg13_lv_nmos[vds] @n.xota.xmn1.nsg13_lv_nmos[vdss]
+ @n.xota.xmn2.nsg13_lv_nmos[vds] @n.xota.xmn2.nsg13_lv_nmos[vdss]
+ @n.xota.xmn3.nsg13_lv_nmos[vds] @n.xota.xmn3.nsg13_lv_nmos[vdss]
+ @n.xota.xmn4.nsg13_lv_nmos[vds] @n.xota.xmn4.nsg13_lv_nmos[vdss]
+ @n.xota.xmn5.nsg13_lv_nmos[vds] @n.xota.xmn5.nsg13_lv_nmos[vdss]
+ @n.xota.xmn6.nsg13_lv_nmos[vds] @n.xota.xmn6.nsg13_lv_nmos[vdss]
tran 0.5n 6.6u 0 1n
let failed = 0

* input common mode in each carrier phase
let vcm_in = (v(SP) + v(SN)) / 2 - v(VOCM)
let cm_pm_high = -1e3
let cm_pm_low = -1e3
meas tran cm_pm_high find vcm_in at=5.45u
meas tran cm_pm_low find vcm_in at=5.95u
if (cm_pm_high < -100) | (cm_pm_low < -100)
  echo "Error: input common mode not measured"
  let failed = 1
end
let cm_pm_high_mv = 1000 * cm_pm_high
let cm_pm_low_mv = 1000 * cm_pm_low

* smallest first-stage margin after the release of the reset
let range_margin_mv = 1e3
let worst_device = 0
foreach device xmp0 xmp1 xmp2 xmp3 xmp4
  let margin = 1000 * (@n.xota.{$device}.nsg13_lv_pmos[vds] - @n.xota.{$device}.nsg13_lv_pmos[vdss])
  let low = 1e3
  meas tran low min margin from=2.05u to=6.6u
  if low > 999
    echo "Error: margin of $device not measured"
    let failed = 1
  end
  echo "$device lowest margin $&low mV"
  let range_margin_mv = (range_margin_mv + low - abs(range_margin_mv - low)) / 2
end
foreach device xmn1 xmn2 xmn3 xmn4 xmn5 xmn6
  let margin = 1000 * (@n.xota.{$device}.nsg13_lv_nmos[vds] - @n.xota.{$device}.nsg13_lv_nmos[vdss])
  let low = 1e3
  meas tran low min margin from=2.05u to=6.6u
  if low > 999
    echo "Error: margin of $device not measured"
    let failed = 1
  end
  echo "$device lowest margin $&low mV"
  let range_margin_mv = (range_margin_mv + low - abs(range_margin_mv - low)) / 2
end

if failed = 0
  print cm_pm_high_mv cm_pm_low_mv range_margin_mv
end
.endc

.end
