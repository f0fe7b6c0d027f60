Kabsar controller through d_cosim
* ----------------------------------------------------------------------------
* ctrl_cosim.sp: controller calibration and conversions in d_cosim
* ----------------------------------------------------------------------------
* Runs from the project root or from a folder holding build/rtl.

.param vdd=1.2

* ---- Bridges and controller
* in_low = in_high leaves no unknown band, so a clock edge never passes
* through x, which Verilog would count as a second edge.
.model ctrl_in   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model ctrl_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model ctrl_vvp  d_cosim simulation="ivlng" sim_args=["build/rtl/kabsar_ctrl_cosim.vvp"] delay=1n

abridge_in [clk rst_n comp tri start] [clk_d rst_n_d comp_d tri_d start_d] ctrl_in

actrl [clk_d rst_n_d comp_d tri_d start_d]
+ [samp_top_d samp_in_d ref_en_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  comp_clk_d
+  trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d
+  trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+  mid10_d mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d cal_done_d sampling_d] ctrl_vvp

abridge_out
+ [samp_top_d samp_in_d ref_en_d
+  dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  comp_clk_d
+  trim_p4_d trim_p3_d trim_p2_d trim_p1_d trim_p0_d
+  trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+  mid10_d mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+  data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+  valid_d cal_done_d sampling_d]
+ [samp_top samp_in ref_en
+  dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+  comp_clk
+  trim_p4 trim_p3 trim_p2 trim_p1 trim_p0
+  trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+  mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+  valid cal_done sampling] ctrl_out

* ---- Output loads
* 5 fF for the input of each control inverter pair. Plain capacitors,
* because this deck loads no PDK models.
cl_samp_top samp_top 0 5f
cl_samp_in  samp_in  0 5f
cl_ref_en   ref_en   0 5f
cl_dac9     dac9     0 5f
cl_dac8     dac8     0 5f
cl_dac7     dac7     0 5f
cl_dac6     dac6     0 5f
cl_dac5     dac5     0 5f
cl_dac4     dac4     0 5f
cl_dac3     dac3     0 5f
cl_dac2     dac2     0 5f
cl_dac1     dac1     0 5f
cl_dac0     dac0     0 5f
cl_comp_clk comp_clk 0 5f
cl_trim_p4  trim_p4  0 5f
cl_trim_p3  trim_p3  0 5f
cl_trim_p2  trim_p2  0 5f
cl_trim_p1  trim_p1  0 5f
cl_trim_p0  trim_p0  0 5f
cl_trim_n4  trim_n4  0 5f
cl_trim_n3  trim_n3  0 5f
cl_trim_n2  trim_n2  0 5f
cl_trim_n1  trim_n1  0 5f
cl_trim_n0  trim_n0  0 5f
cl_mid10    mid10    0 5f
cl_mid9     mid9     0 5f
cl_mid8     mid8     0 5f
cl_mid7     mid7     0 5f
cl_mid6     mid6     0 5f
cl_mid5     mid5     0 5f
cl_mid4     mid4     0 5f
cl_mid3     mid3     0 5f
cl_mid2     mid2     0 5f
cl_mid1     mid1     0 5f
cl_mid0     mid0     0 5f
cl_data9    data9    0 5f
cl_data8    data8    0 5f
cl_data7    data7    0 5f
cl_data6    data6    0 5f
cl_data5    data5    0 5f
cl_data4    data4    0 5f
cl_data3    data3    0 5f
cl_data2    data2    0 5f
cl_data1    data1    0 5f
cl_data0    data0    0 5f
cl_valid    valid    0 5f
cl_cal_done cal_done 0 5f
cl_sampling sampling 0 5f

* ---- Stimulus
* Rising clock edges at 0.5 us + n us. Reset is held from time 0, when
* the shim's first input update gives the logic its reset edge, and is
* released in the low half, so c = 0 starts at 2.5 us.
vclk   clk   0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst_n rst_n 0 pwl(0 0 2.2u 0 2.201u {vdd})

* conventional mode, converting every 20 cycles
vtri   tri   0 0
vstart start 0 {vdd}

* Comparator answers, changed in the low half of each firing cycle as the
* SR latch would. Sign 1 and magnitude 1 0 1 1 0 (trim_p = 22), then the
* codes 665 and 358.
vcomp comp 0 pwl(0 0 11.05u 0 11.051u {vdd} 13.05u {vdd}
+ 13.051u 0 14.05u 0 14.051u {vdd} 16.05u {vdd}
+ 16.051u 0 27.05u 0 27.051u {vdd} 28.05u {vdd}
+ 28.051u 0 29.05u 0 29.051u {vdd} 30.05u {vdd}
+ 30.051u 0 32.05u 0 32.051u {vdd} 34.05u {vdd}
+ 34.051u 0 36.05u 0 36.051u {vdd} 47.05u {vdd}
+ 47.051u 0 48.05u 0 48.051u {vdd} 49.05u {vdd}
+ 49.051u 0 50.05u 0 50.051u {vdd} 52.05u {vdd}
+ 52.051u 0 54.05u 0 54.051u {vdd} 56.05u {vdd}
+ 56.051u 0)

.control
set num_threads=1
save clk rst_n comp samp_top samp_in ref_en comp_clk valid cal_done sampling
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 10n 58u

* ---- Bus codes
let vh = 0.6
let trim_p_code = (v(trim_p4) gt vh)*16 + (v(trim_p3) gt vh)*8 + (v(trim_p2) gt vh)*4
+ + (v(trim_p1) gt vh)*2 + (v(trim_p0) gt vh)
let trim_n_code = (v(trim_n4) gt vh)*16 + (v(trim_n3) gt vh)*8 + (v(trim_n2) gt vh)*4
+ + (v(trim_n1) gt vh)*2 + (v(trim_n0) gt vh)
let data_code = (v(data9) gt vh)*512 + (v(data8) gt vh)*256 + (v(data7) gt vh)*128
+ + (v(data6) gt vh)*64 + (v(data5) gt vh)*32 + (v(data4) gt vh)*16
+ + (v(data3) gt vh)*8 + (v(data2) gt vh)*4 + (v(data1) gt vh)*2 + (v(data0) gt vh)
let dac_code = (v(dac9) gt vh)*512 + (v(dac8) gt vh)*256 + (v(dac7) gt vh)*128
+ + (v(dac6) gt vh)*64 + (v(dac5) gt vh)*32 + (v(dac4) gt vh)*16
+ + (v(dac3) gt vh)*8 + (v(dac2) gt vh)*4 + (v(dac1) gt vh)*2 + (v(dac0) gt vh)
let trim_code = trim_p_code - trim_n_code
let both_banks = (trim_p_code gt 0) * (trim_n_code gt 0)
let comp_clk_high = v(comp_clk) gt vh
let switches   = v(samp_top) + v(samp_in) + v(ref_en) + v(comp_clk) + v(cal_done)
+ + v(valid) + v(sampling)

* ---- Sampled figures
meas tran switches_reset  max  switches   from=0 to=2.4u
meas tran dac_reset       find dac_code   at=1u
meas tran trim_code_cal   find trim_code  at=17u
meas tran both_banks_max  max  both_banks from=0 to=58u
meas tran dac_cal         find dac_code   at=6u
meas tran data_conv0      find data_code  at=37u
meas tran data_conv1      find data_code  at=57u
meas tran valid_conv0     find v(valid)   at=37u
meas tran valid_after_cal find v(valid)   at=17u
meas tran cal_done_rise   when v(cal_done)=0.6 rise=1
meas tran comp_clk_first  when v(comp_clk)=0.6 rise=1
meas tran valid_first     when v(valid)=0.6 rise=1
meas tran sampling_first  when v(sampling)=0.6 rise=1
meas tran samp_top_fall   when v(samp_top)=0.6 fall=1 from=17u
meas tran samp_in_fall    when v(samp_in)=0.6 fall=1 from=17u
meas tran comp_clk_high_time integ comp_clk_high from=0 to=58u

* ---- Checks
* mismatches keeps its starting value when a measure above failed
let mismatches = 99
let trim_code_expected  = 22
let data_conv0_expected = 665
let data_conv1_expected = 358
let comp_clk_pulses = floor(comp_clk_high_time / 500n + 0.5)
let cal_done_us  = cal_done_rise * 1e6
let comp_clk_us  = comp_clk_first * 1e6
let valid_us     = valid_first * 1e6
let sampling_us  = sampling_first * 1e6
let samp_top_us  = samp_top_fall * 1e6
let samp_in_us   = samp_in_fall * 1e6

* edges expected within 10 ns of c = 14, c = 8.5, conversion 1 and k = 9, 8, 9
let late_edges = (abs(cal_done_us - 16.5) gt 0.01) + (abs(comp_clk_us - 11.0) gt 0.01)
+ + (abs(valid_us - 36.5) gt 0.01) + (abs(sampling_us - 25.5) gt 0.01)
+ + (abs(samp_top_us - 24.5) gt 0.01) + (abs(samp_in_us - 25.5) gt 0.01)
let mismatches = (trim_code_cal ne trim_code_expected) + (data_conv0 ne data_conv0_expected)
+ + (data_conv1 ne data_conv1_expected) + (both_banks_max ne 0) + (dac_cal ne 512)
+ + (valid_conv0 lt vh) + (valid_after_cal gt vh) + (comp_clk_pulses ne 26)
+ + (switches_reset gt 0.1) + (dac_reset ne 512) + late_edges
print trim_code_cal trim_code_expected data_conv0 data_conv0_expected
print data_conv1 data_conv1_expected comp_clk_pulses
print cal_done_us comp_clk_us valid_us sampling_us samp_top_us samp_in_us late_edges
print mismatches
.endc

.end
