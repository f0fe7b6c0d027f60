Kabsar whole circuit: calibration, then eight DC conversions
* ----------------------------------------------------------------------------
* adc_dc.sp: calibrate, then convert eight DC inputs
* ----------------------------------------------------------------------------

.include adc_fixture.spice

.param vdd=1.2 vref=1.0 vcm=0.5
.param lsb={2*vref/1024}

* ---- Supply and reset
* Reset is released in a low half, so the calibration runs from 2.5 us and
* the first conversion starts at 16.5 us.
vsup  vdd     0 {vdd}
vrst  rst_src 0 pwl(0 0 2.2u 0 2.201u {vdd})

* ---- Inputs
* Code centres nearest +0.98, -0.98, +0.70, -0.70, +0.42, -0.42, +0.14 and
* -0.14 V (codes 1013, 10, 870, 153, 727, 296, 583, 440), one conversion each.
* The sign alternates, as when the chip's multiplexer moves between channels
* at opposite ends of the range, so every conversion follows a large step.
* Each step lands at k = 0, 100 ns into the conversion, with a 1 ns edge.
.param d0={(1013.5)*lsb-vref} d1={(10.5)*lsb-vref}  d2={(870.5)*lsb-vref} d3={(153.5)*lsb-vref}
.param d4={(727.5)*lsb-vref}  d5={(296.5)*lsb-vref} d6={(583.5)*lsb-vref} d7={(440.5)*lsb-vref}
vinp vinp_src 0 pwl(0 {vcm+d0/2} 36.6u {vcm+d0/2} 36.601u {vcm+d1/2} 56.6u {vcm+d1/2} 56.601u {vcm+d2/2}
+ 76.6u {vcm+d2/2} 76.601u {vcm+d3/2} 96.6u {vcm+d3/2} 96.601u {vcm+d4/2} 116.6u {vcm+d4/2} 116.601u {vcm+d5/2}
+ 136.6u {vcm+d5/2} 136.601u {vcm+d6/2} 156.6u {vcm+d6/2} 156.601u {vcm+d7/2})
vinn vinn_src 0 pwl(0 {vcm-d0/2} 36.6u {vcm-d0/2} 36.601u {vcm-d1/2} 56.6u {vcm-d1/2} 56.601u {vcm-d2/2}
+ 76.6u {vcm-d2/2} 76.601u {vcm-d3/2} 96.6u {vcm-d3/2} 96.601u {vcm-d4/2} 116.6u {vcm-d4/2} 116.601u {vcm-d5/2}
+ 136.6u {vcm-d5/2} 136.601u {vcm-d6/2} 156.6u {vcm-d6/2} 156.601u {vcm-d7/2})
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
shell sh -c "cat /proc/$dollar{PPID}/stat > adc_dc.procstat"
rusage all > adc_dc.stats
listing e > adc_dc.listing
write adc_dc.raw
.endc

.end
