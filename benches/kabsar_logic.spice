* ----------------------------------------------------------------------------
* kabsar_logic.spice: controller in d_cosim with its bridges
* ----------------------------------------------------------------------------
* The controller's RTL runs in Icarus. Every output leaves through a
* dac_bridge with 1 ns edges into the core's inverter pairs, and every input
* arrives through an adc_bridge whose two thresholds are equal, so that a
* slow edge never passes through x (which Verilog would take as a second edge).

.subckt kabsar_logic clk rst_n q tri start samp_top samp_in ref_en
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_clk
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done sampling

.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model logic_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kabsar_ctrl_cosim.vvp"] delay=1n

abridge_in [clk rst_n q tri start] [clk_d rst_n_d q_d tri_d start_d] logic_in

actrl [clk_d rst_n_d q_d tri_d start_d]
+ [samp_top_d samp_in_d ref_en_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d comp_clk_d
+  trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+  mid10_d mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d cal_done_d sampling_d] logic_vvp

abridge_out
+ [samp_top_d samp_in_d ref_en_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d comp_clk_d
+  trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+  mid10_d mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d cal_done_d sampling_d]
+ [samp_top samp_in ref_en
+  dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_clk
+  trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+  mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+  valid cal_done sampling] logic_out

.ends kabsar_logic
