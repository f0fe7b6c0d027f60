* ----------------------------------------------------------------------------
* adc_fixture.spice: references, clock, macro and logic of every whole-circuit bench
* ----------------------------------------------------------------------------
* The including deck supplies vdd, rst_src and the inputs vinp_src and vinn_src.

.include ../spice/kabsar_core.spice
.include kabsar_logic.spice

* ---- References
* vref and vcm come from the bench through 100 Ohm, as from an off-macro buffer.
vvref vref_src 0 {vref}
vvcm  vcm_src  0 {vcm}
rref  vref_src vref 100
rcm   vcm_src  vcm  100

* ---- Clock and reset
* Rising edges at 0.5 us + n us.
vclk  clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk  clk_src clk   100
rrst  rst_src rst_n 100
cclk  clk   0 5f
crst  rst_n 0 5f

* ---- Integration
* With the steps held short while the comparator fires, ngspice stopped with a time step too
* small at fast, 3 ns after a rising clock edge when the bottom plates switch (node vref), in
* three supply-rejection runs. A lower charge tolerance lets it pass, as in dac_settle.
.options chgtol=1e-16

* ---- Time-step guard
* The comparator fires about 9 ns after a falling clock edge at fast, 12 ns at typ and 23 ns
* at slow. Left to itself ngspice lengthens its steps while the latch nodes are still balanced,
* and Gear then damps the latch's regeneration: at fast a decision of a few millivolts at the
* preamplifier outputs stayed at mid-rail for the whole evaluation, and the SR latch took
* whichever value the clock's return gave it. Corners every 0.4 ns from 6 to 30 ns after
* each microsecond keep the steps short there. The source drives nothing.
vguard guard 0 pwl(
+ 0 0 1u 0 1006.0n 0 1006.4n 0 1006.8n 0 1007.2n 0 1007.6n 0 1008.0n 0 1008.4n 0 1008.8n 0 1009.2n 0
+ 1009.6n 0 1010.0n 0 1010.4n 0 1010.8n 0 1011.2n 0 1011.6n 0 1012.0n 0 1012.4n 0 1012.8n 0 1013.2n 0 1013.6n 0
+ 1014.0n 0 1014.4n 0 1014.8n 0 1015.2n 0 1015.6n 0 1016.0n 0 1016.4n 0 1016.8n 0 1017.2n 0 1017.6n 0 1018.0n 0
+ 1018.4n 0 1018.8n 0 1019.2n 0 1019.6n 0 1020.0n 0 1020.4n 0 1020.8n 0 1021.2n 0 1021.6n 0 1022.0n 0 1022.4n 0
+ 1022.8n 0 1023.2n 0 1023.6n 0 1024.0n 0 1024.4n 0 1024.8n 0 1025.2n 0 1025.6n 0 1026.0n 0 1026.4n 0 1026.8n 0
+ 1027.2n 0 1027.6n 0 1028.0n 0 1028.4n 0 1028.8n 0 1029.2n 0 1029.6n 0 1030.0n 0 2u 0
+ ) r=1u

* ---- Inputs
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

* ---- Macro and controller
xcore vinp vinn vref vcm samp_top samp_in ref_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ comp_clk trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 q vdd 0 kabsar_core
xlogic clk rst_n q samp_top samp_in ref_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_clk
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done sampling kabsar_logic

* ---- Loads of the logic outputs
* the data and status outputs drive about 5 fF of the chip's logic each
cdata9 data9 0 5f
cdata8 data8 0 5f
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
cvalid valid 0 5f
ccal   cal_done 0 5f
csamp  sampling 0 5f
