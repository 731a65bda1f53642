* ----------------------------------------------------------------------------
* sequencer.spice -- d_cosim wrapper for the sequencer RTL
* ----------------------------------------------------------------------------

.subckt sequencer CLK RST_N POR_N TEST CAR RST CLP TDP TDN DEM DEN

* Reset kick
* RST_N and POR_N reach the logic high for their first nanosecond. d_cosim
* presets every input to 0 before the Verilog processes start, so a reset held
* low from time 0 would otherwise go unseen until the first clock edge.
Brst_n rst_n_kick 0 V = time < 1n ? {vdd} : V(RST_N)
Bpor_n por_n_kick 0 V = time < 1n ? {vdd} : V(POR_N)

* Input thresholds
ainput [CLK rst_n_kick por_n_kick TEST] [clk_d rst_n_d por_n_d test_d]
+ sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* Icarus logic
* Delays are the 1 ps minimum of the code models, because the XSPICE 1 ns
* default would shift every output against CLK.
alogic [clk_d rst_n_d por_n_d test_d]
+ [car_d rst_d clp_d tdp_d tdn_d dem_d den_d]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer.vvp"] delay=1p

* Output levels
aoutput [car_d rst_d clp_d tdp_d tdn_d dem_d den_d]
+ [car_q rst_q clp_q tdp_q tdn_q dem_q den_q] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

* Logic output resistance
Rcar car_q CAR 1k
Rrst rst_q RST 1k
Rclp clp_q CLP 1k
Rtdp tdp_q TDP 1k
Rtdn tdn_q TDN 1k
Rdem dem_q DEM 1k
Rden den_q DEN 1k

.ends
