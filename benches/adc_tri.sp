Kabsar whole circuit: tri-level switching, calibration, then eight DC conversions
* ----------------------------------------------------------------------------
* adc_tri.sp: eight DC conversions in tri-level mode
* ----------------------------------------------------------------------------

.include adc_fixture.spice

.param vdd=1.2 vref=1.0 vcm=0.5
.param lsb={2*vref/1024}

* ---- Clock and mode
* Rising edges at 0.5 us + n us, tri-level switching, start tied high
vclk   clk_src   0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vtri   tri_src   0 {vdd}
vstart start_src 0 {vdd}

* ---- Supply and reset
* Reset is released in a low half, so the calibration runs from 2.5 us and
* the first conversion starts at 16.5 us.
vsup  vdd     0 {vdd}
vrst  rst_src 0 pwl(0 0 2.2u 0 2.201u {vdd})

.include adc_inputs.spice

.control
set num_threads=1
* The comparator runs extracted: its netlist is flat and keeps the schematic's
* net names, so the latch node xlat/ln is xcore.xcomp.xlat_ln.
save vinp_src vinn_src vdd vref vcm samp_top samp_in valid cal_done
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ xcore.cc xcore.xcomp.xlat_ln xcore.xcomp.xlat_lp xcore.topp xcore.topn
+ i(vsup) i(vvref) i(vvcm)
* Every clock, control and input edge is a breakpoint, so the 100 ns step bound
* only acts where nothing switches.
* truncation tolerance, as the fixture explains
set xtrtol=3
tran 10n 178u 0 100n

* ---- Cost
* CPU time of this ngspice process, from its own process status
set dollar = "$"
shell sh -c "cat /proc/$dollar{PPID}/stat > adc_tri.procstat"
rusage all > adc_tri.stats
listing e > adc_tri.listing
write adc_tri.raw
.endc

.end
