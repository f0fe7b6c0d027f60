Kabsar whole circuit: two conversions with the clock stopped between them
* ----------------------------------------------------------------------------
* adc_rate.sp: on-demand conversion after a wait of 100 us
* ----------------------------------------------------------------------------

.include adc_fixture.spice

.param vdd=1.2 vref=1.0 vcm=0.5
.param lsb={2*vref/1024}
.param d0={870.5*lsb-vref} d1={296.5*lsb-vref}

* ---- Clock and mode
* The calibration runs from 2.5 us and conversion 0 from 16.5 us with start
* high. start falls at 30 us, so conversion 1 (from 36.5 us) stops in its last
* tracking cycle, k = 7, from 43.5 us. Three more rising edges find start low,
* then the clock stops low at 47.0 us. start rises at 140 us and the clock
* restarts with a rising edge at 147.5 us, which ends the wait after 100.5 us.
vclk0  clk_run   0       pulse(0 {vdd} 0.5u 1n 1n 499n 1u 47)
vclk1  clk_src   clk_run pulse(0 {vdd} 147.5u 1n 1n 499n 1u)
vtri   tri_src   0 0
vstart start_src 0 pwl(0 {vdd} 30u {vdd} 30.001u 0 140u 0 140.001u {vdd})

* ---- Supply and reset
vsup  vdd     0 {vdd}
vrst  rst_src 0 pwl(0 0 2.2u 0 2.201u {vdd})

* ---- Inputs
* Code centres nearest +0.70 V and -0.42 V (codes 870 and 296). The step
* lands at k = 0 of conversion 1, 100 ns into it, with a 1 ns edge.
vinp vinp_src 0 pwl(0 {vcm+d0/2} 36.6u {vcm+d0/2} 36.601u {vcm+d1/2})
vinn vinn_src 0 pwl(0 {vcm-d0/2} 36.6u {vcm-d0/2} 36.601u {vcm-d1/2})

.control
set num_threads=1
save vinp_src vinn_src vdd vref vcm clk start samp_top samp_in valid cal_done
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ xcore.cc xcore.xcomp.xlat_ln xcore.xcomp.xlat_lp xcore.topp xcore.topn
+ i(vsup) i(vvref) i(vvcm)
* truncation tolerance, as the fixture explains
set xtrtol=3
tran 10n 161u 0 100n

* ---- Cost
* CPU time of this ngspice process, from its own process status
set dollar = "$"
shell sh -c "cat /proc/$dollar{PPID}/stat > adc_rate.procstat"
rusage all > adc_rate.stats
listing e > adc_rate.listing
write adc_rate.raw
.endc

.end
