Kabsar whole circuit: code movement under a square wave on vdd
* ----------------------------------------------------------------------------
* adc_psrr.sp: supply rejection near the mid-scale transition
* ----------------------------------------------------------------------------

.include adc_fixture.spice

.param vdd=1.2 vref=1.0 vcm=0.5
.param lsb={2*vref/1024}
.param ripple_phase_ns=0
.param vd={0.5*lsb}

* ---- Supply and reset
* The first calibration and conversion run on a quiet supply. The wave starts
* at the clock edge of 36.5 us plus the phase, so the second conversion runs
* under it with the code of the quiet calibration. Reset at 57.1 us then
* restarts the calibration under the wave (from 57.5 us), and two more
* conversions follow it.
* The wave is 30 mVpp about vdd with 2 ns edges: a step of -15 mV and a
* 0 to 30 mV pulse that start together.
.param phase={ripple_phase_ns}
.param wave_start={36.5u + phase*1n}
vsup  vdd_dc  0 {vdd}
vstep vdd_st  vdd_dc pwl(0 0 {wave_start} 0 {wave_start+2n} -15m)
vrip  vdd     vdd_st pulse(0 30m {wave_start} 2n 2n 498n 1u)
vrst  rst_src 0 pwl(0 0 2.2u 0 2.201u {vdd} 57.1u {vdd} 57.101u 0 57.2u 0 57.201u {vdd})

* ---- Input
* half an LSB above the mid-scale transition
vinp vinp_src 0 {vcm+vd/2}
vinn vinn_src 0 {vcm-vd/2}

.control
set num_threads=1
save vinp_src vinn_src vdd samp_top samp_in valid cal_done
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
tran 10n 112.6u
write adc_psrr.raw
.endc

.end
