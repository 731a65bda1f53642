* ----------------------------------------------------------------------------
* sequencer.spice -- d_cosim wrapper for the sequencer RTL
* ----------------------------------------------------------------------------

* signoff leaves this include out and adds the kit's own netlist of each
* standard cell used, so the deck runs the same inside signoff and alone.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Pins of the logic
* ----------------------------------------------------------------------------
*
* The logic itself runs in Icarus at the corner's full supply. Its outputs
* leave through standard-cell buffers supplied from VDD, as on the die, so a
* low or ramping supply reaches the front end's controls.

.subckt sequencer_pins CLK RST_N POR_N TEST CAR RST CLP TDP TDN DEM DEN VDD VSS
+                      clk_d rst_n_d por_n_d test_d
+                      car_d rst_d clp_d tdp_d tdn_d dem_d den_d

* Reset kick
* RST_N and POR_N reach the logic high for their first nanosecond. d_cosim
* presets every input to 0 before the Verilog processes start, so a reset held
* low from time 0 would otherwise go unseen until the first clock edge.
Brst_n rst_n_kick VSS V = time < 1n ? {vdd} : V(RST_N, VSS)
Bpor_n por_n_kick VSS V = time < 1n ? {vdd} : V(POR_N, VSS)

* input thresholds
ainput [CLK rst_n_kick por_n_kick TEST] [clk_d rst_n_d por_n_d test_d]
+ sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* logic levels at the corner's supply
aoutput [car_d rst_d clp_d tdp_d tdn_d dem_d den_d]
+ [car_q rst_q clp_q tdp_q tdn_q dem_q den_q] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* output buffers on VDD
xcar   CAR  car_q  VDD VSS sg13g2_buf_1
xrst   RST  rst_q  VDD VSS sg13g2_buf_1
xclp   CLP  clp_q  VDD VSS sg13g2_buf_1
xtdp   TDP  tdp_q  VDD VSS sg13g2_buf_1
xtdn   TDN  tdn_q  VDD VSS sg13g2_buf_1
xdem   DEM  dem_q  VDD VSS sg13g2_buf_1
xden   DEN  den_q  VDD VSS sg13g2_buf_1

* wiring to the front end, estimated
CWCAR  CAR  VSS  10f
CWRST  RST  VSS  10f
CWCLP  CLP  VSS  10f
CWTDP  TDP  VSS  10f
CWTDN  TDN  VSS  10f
CWDEM  DEM  VSS  10f
CWDEN  DEN  VSS  10f

.ends sequencer_pins

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
*
* Code model delays are the 1 ps minimum, because the XSPICE 1 ns default
* would shift every output against CLK.

.subckt sequencer CLK RST_N POR_N TEST CAR RST CLP TDP TDN DEM DEN VDD VSS

xpins  CLK RST_N POR_N TEST CAR RST CLP TDP TDN DEM DEN VDD VSS
+      clk_d rst_n_d por_n_d test_d car_d rst_d clp_d tdp_d tdn_d dem_d den_d
+      sequencer_pins

alogic [clk_d rst_n_d por_n_d test_d]
+ [car_d rst_d clp_d tdp_d tdn_d dem_d den_d]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer.vvp"] delay=1p

.ends sequencer

* ----------------------------------------------------------------------------
* Sequencer powering up in cycle 1 of a frame
* ----------------------------------------------------------------------------
*
* The same logic with its flops preset to the reset closed and the clamp open
* at time 0, for the start-up bench.

.subckt sequencer_preset CLK RST_N POR_N TEST CAR RST CLP TDP TDN DEM DEN VDD VSS

xpins  CLK RST_N POR_N TEST CAR RST CLP TDP TDN DEM DEN VDD VSS
+      clk_d rst_n_d por_n_d test_d car_d rst_d clp_d tdp_d tdn_d dem_d den_d
+      sequencer_pins

alogic [clk_d rst_n_d por_n_d test_d]
+ [car_d rst_d clp_d tdp_d tdn_d dem_d den_d]
+ sequencer_preset_logic
.model sequencer_preset_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer_preset.vvp"] delay=1p

.ends sequencer_preset
