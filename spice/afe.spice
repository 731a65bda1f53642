* ----------------------------------------------------------------------------
* afe.spice -- asaph-sense analog front end
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Core with the amplifier loop open
* ----------------------------------------------------------------------------
*
* OTAP and OTAN are the amplifier outputs, OUTP and OUTN the nodes that the
* feedback network and the demodulator hang on. CMO is the output of the
* common-mode feedback amplifier and CMI the gate of the loads that it sets.
* The front end ties each pair; the stability bench breaks the loops there.

.subckt afe_core VDD VSS IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN
+                OTAP OTAN OUTP OUTN CMO CMI VOP VON PORN

xbias    IBIAS IB VOCM VCL VDD VSS               bias
xdriver  CAR RST CLP VCL DEN PM VMID SP SN VDD VSS driver
xtest    TDP TDN DEN VMID SP SN VDD VSS          testcap
xota     SP SN OTAP OTAN VOCM IB CMO CMI VDD VSS ota
xfb      SP SN OUTP OUTN RST CLP VCL VDD VSS     feedback
xdemod   OUTP OUTN DEM DEN VOP VON VDD VSS       demod
xpor     IBIAS PORN VDD VSS                      por

* wiring between the cells, estimated
CWSP     SP    VSS  3f
CWSN     SN    VSS  3f
CWOP     OUTP  VSS  10f
CWON     OUTN  VSS  10f

.ends afe_core

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

.subckt afe VDD VSS IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN OUTP OUTN VOP VON
+           PORN

xcore    VDD VSS IBIAS CAR RST CLP TDP TDN DEM DEN PM SP SN
+        OUTP OUTN OUTP OUTN CMC CMC VOP VON PORN afe_core

.ends afe
