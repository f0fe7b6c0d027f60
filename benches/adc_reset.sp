Kabsar whole circuit: reset in mid-conversion, calibrate again, convert
* ----------------------------------------------------------------------------
* adc_reset.sp: calibration after a reset at k = 12
* ----------------------------------------------------------------------------

.include adc_fixture.spice

.param vdd=1.2 vref=1.0 vcm=0.5
.param lsb={2*vref/1024}
.param vd={1013.5*lsb-vref}

* ---- Clock and mode
* Rising edges at 0.5 us + n us, conventional switching, start tied high
vclk   clk_src   0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vtri   tri_src   0 0
vstart start_src 0 {vdd}

* ---- Supply and reset
* The first calibration runs from 2.5 us and the conversion of +0.98 V from
* 16.5 us. Reset is asserted at 28.6 us, in the high half of k = 12, with the
* top plates left away from vcm by the trials, and released at 29.2 us, so the
* second calibration runs from 29.5 us and the next conversion from 43.5 us.
vsup  vdd     0 {vdd}
vrst  rst_src 0 pwl(0 0 2.2u 0 2.201u {vdd} 28.6u {vdd} 28.601u 0 29.2u 0 29.201u {vdd})

* ---- Input
* +0.98 V, the code centre of 1013, for every conversion
vinp vinp_src 0 {vcm+vd/2}
vinn vinn_src 0 {vcm-vd/2}

.control
set num_threads=1
* The comparator runs extracted: its netlist is flat and keeps the schematic's
* net names, so the latch node xlat/ln is xcore.xcomp.xlat_ln.
save vinp_src vinn_src samp_top samp_in valid cal_done xcore.topp xcore.topn
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ xcore.cc xcore.xcomp.xlat_ln xcore.xcomp.xlat_lp
* Every clock, control and input edge is a breakpoint, so the 100 ns step bound
* only acts where nothing switches.
* truncation tolerance, as the fixture explains
set xtrtol=3
tran 10n 64.6u 0 100n

* ---- Cost
* CPU time of this ngspice process, from its own process status
set dollar = "$"
shell sh -c "cat /proc/$dollar{PPID}/stat > adc_reset.procstat"
rusage all > adc_reset.stats
listing e > adc_reset.listing
write adc_reset.raw
.endc

.end
