.subckt sequencer_cosim CLK RSTN TEST_EN MODE0 MODE1 PHASE ENA ENB CAPTURE MODE_NOW0 MODE_NOW1 VDD VSS

* INPUT BRIDGES
* One threshold at mid-supply, so that a slow edge never gives the RTL an unknown.
ain [%vd(CLK VSS) %vd(RSTN VSS) %vd(TEST_EN VSS) %vd(MODE1 VSS) %vd(MODE0 VSS) %vd(PHASE VSS)]
+ [clk_d rstn_d test_en_d mode1_d mode0_d phase_d] sequencer_cosim_in
.model sequencer_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* RTL
* Port order follows the module, multi-bit ports most significant bit first.
* The image is built from rtl/sequencer.sv by the build, never committed.
* The delay stands for a flip-flop's clock-to-output.
acore [clk_d rstn_d test_en_d mode1_d mode0_d phase_d] [ena_d enb_d capture_d mode_now1_d mode_now0_d]
+ sequencer_cosim_rtl
.model sequencer_cosim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=300p

* OUTPUT BRIDGES
aout [ena_d enb_d capture_d mode_now1_d mode_now0_d]
+ [%vd(ENA VSS) %vd(ENB VSS) %vd(CAPTURE VSS) %vd(MODE_NOW1 VSS) %vd(MODE_NOW0 VSS)] sequencer_cosim_out
.model sequencer_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sequencer_cosim
