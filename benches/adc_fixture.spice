* ----------------------------------------------------------------------------
* adc_fixture.spice: references, clock, macro and logic of every whole-circuit bench
* ----------------------------------------------------------------------------
* The including deck supplies vdd, the clock clk_src, rst_src, the mode pins tri_src and
* start_src, and the inputs vinp_src and vinn_src.

.include ../spice/kabsar_core.spice
.include kabsar_logic.spice

* ---- References
* vref and vcm come from the bench through 100 Ohm, as from an off-macro buffer.
vvref vref_src 0 {vref}
vvcm  vcm_src  0 {vcm}
rref  vref_src vref 100
rcm   vcm_src  vcm  100

* ---- Clock, reset and mode pins
rclk   clk_src   clk   100
rrst   rst_src   rst_n 100
rtri   tri_src   tri   100
rstart start_src start 100
cclk   clk   0 5f
crst   rst_n 0 5f
ctri   tri   0 5f
cstart start 0 5f

* ---- Integration
* Trapezoidal integration with no step guard. Gear with long steps damped the latch's
* regeneration while its nodes were balanced and left decisions unresolved; each whole-circuit
* bench prints unresolved_decisions from the saved latch nodes, so such a decision cannot pass
* unseen. The low charge tolerance cured time steps too small at fast when the bottom plates
* switch, and without it a balanced calibration decision at typ fired 19 ns late (nominal
* part). XSPICE cuts the truncation tolerance of the whole circuit from 7 to 1 because the
* controller is an A device, and every deck raises it to 3 (xtrtol) beside its tran line.
* In hand runs of sample 1 on 773969d (comparator extracted) that took 27 to 30% fewer Newton
* iterations, kept every code and trim code and moved no firing time by more than 0.15 ns. A
* tolerance of 4 made calibration decisions at slow fire up to 0.35 ns early, and 7 left one
* at fast 6 ns late. With that tolerance one regeneration at slow stopped on a time step too
* small, and trapezoidal damping of 0.4 (xmu), as in the trip-point searches, carried it through.
* With the extracted DAC arrays adc_psrr at slow stopped on a time step too small at vref, 3 ns
* after a clock edge in its last conversion, with 0.4 and with the arrays' substrate tied
* straight to ground; damping of 0.45 carried it through.
.options method=trap chgtol=1e-16 xmu=0.45

* ---- Inputs
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

* ---- Macro and controller
xcore vinp vinn vref vcm samp_top samp_in ref_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ comp_clk trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0 q vdd 0 kabsar_core
xlogic clk rst_n q tri start samp_top samp_in ref_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_clk
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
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
