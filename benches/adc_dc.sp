Kabsar whole circuit: calibration, then eight DC conversions
* ----------------------------------------------------------------------------
* adc_dc.sp: calibrate, then convert eight DC inputs
* ----------------------------------------------------------------------------

.include ../spice/kabsar_core.spice
.include kabsar_logic.spice

.param vdd=1.2 vref=1.0 vcm=0.5
.param lsb={2*vref/1024}

* ---- Supplies and references
* vref and vcm come from the bench through 100 Ohm, as from an off-macro buffer.
vsup  vdd      0 {vdd}
vvref vref_src 0 {vref}
vvcm  vcm_src  0 {vcm}
rref  vref_src vref 100
rcm   vcm_src  vcm  100

* ---- Clock and reset
* Rising edges at 0.5 us + n us; reset is released in a low half, so the
* calibration runs from 2.5 us and the first conversion starts at 16.5 us.
vclk  clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vrst  rst_src 0 pwl(0 0 2.2u 0 2.201u {vdd})
rclk  clk_src clk   100
rrst  rst_src rst_n 100
cclk  clk   0 5f
crst  rst_n 0 5f

* ---- Inputs
* Code centres nearest -0.98, -0.70, -0.42, -0.14, +0.14, +0.42, +0.70 and
* +0.98 V (codes 10, 153, 296, 440, 583, 727, 870, 1013), one conversion each.
* Each step lands at k = 0, 100 ns into the conversion, with a 1 ns edge.
.param d0={(10.5)*lsb-vref}  d1={(153.5)*lsb-vref} d2={(296.5)*lsb-vref} d3={(440.5)*lsb-vref}
.param d4={(583.5)*lsb-vref} d5={(727.5)*lsb-vref} d6={(870.5)*lsb-vref} d7={(1013.5)*lsb-vref}
vinp vinp_src 0 pwl(0 {vcm+d0/2} 36.6u {vcm+d0/2} 36.601u {vcm+d1/2} 56.6u {vcm+d1/2} 56.601u {vcm+d2/2}
+ 76.6u {vcm+d2/2} 76.601u {vcm+d3/2} 96.6u {vcm+d3/2} 96.601u {vcm+d4/2} 116.6u {vcm+d4/2} 116.601u {vcm+d5/2}
+ 136.6u {vcm+d5/2} 136.601u {vcm+d6/2} 156.6u {vcm+d6/2} 156.601u {vcm+d7/2})
vinn vinn_src 0 pwl(0 {vcm-d0/2} 36.6u {vcm-d0/2} 36.601u {vcm-d1/2} 56.6u {vcm-d1/2} 56.601u {vcm-d2/2}
+ 76.6u {vcm-d2/2} 76.601u {vcm-d3/2} 96.6u {vcm-d3/2} 96.601u {vcm-d4/2} 116.6u {vcm-d4/2} 116.601u {vcm-d5/2}
+ 136.6u {vcm-d5/2} 136.601u {vcm-d6/2} 156.6u {vcm-d6/2} 156.601u {vcm-d7/2})
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

* ---- Macro
xcore vinp vinn vref vcm samp_top samp_in ref_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ comp_clk trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 q vdd 0 kabsar_core
xlogic clk rst_n q samp_top samp_in ref_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_clk
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done sampling kabsar_logic

* ---- Loads of the logic outputs
* the data outputs drive about 5 fF of the chip's logic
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

.control
set num_threads=1
save vinp_src vinn_src vdd vref vcm samp_top valid cal_done
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ i(vsup) i(vvref) i(vvcm)
tran 10n 178u
write adc_dc.raw
.endc

.end
