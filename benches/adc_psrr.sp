Kabsar whole circuit: code movement under a square wave on vdd
* ----------------------------------------------------------------------------
* adc_psrr.sp: supply rejection near the mid-scale transition
* ----------------------------------------------------------------------------

.include adc_fixture.spice

.param vdd=1.2 vref=1.0 vcm=0.5
.param lsb={2*vref/1024}
.param vd={0.5*lsb}

* ---- Sequence
* Conversion j runs from 16.5 us + 20j us, and the comparator clock of its cycle k rises just
* after 17.0 us + 20j us + k us. The calibration and conversion 0 run on a quiet supply.
* Conversions 1 to 6 run under the wave with the quiet trim code, each with its own phase:
*   1, 2   a rising and a falling edge 5 ns before the comparator clock
*   3, 4   the same 5 ns after it, while the preamplifier integrates
*   5, 6   the same at the latch's firing time, measured on conversion 0 of this run
* Reset at 157.1 us restarts the calibration under the wave at the phase of conversion 5
* (from 157.5 us), and one more conversion follows it.

* ---- Clock and mode
* Rising edges at 0.5 us + n us, conventional switching, start tied high
vclk   clk_src   0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vtri   tri_src   0 0
vstart start_src 0 {vdd}

* ---- Supply
* 30 mVpp about vdd with 2 ns edges: a step of -15 mV from 36.5 us and 30 mV pulses of
* 500 ns, one source a segment. The control section sets each segment's delay once the
* clock delay and the firing time are known, before any segment has started.
vsup  vdd_dc 0 {vdd}
vstep vdd_w0 vdd_dc pwl(0 0 36.5u 0 36.502u -15m)
vw1   vdd_w1 vdd_w0 pulse(0 30m 37.0u  2n 2n 498n 1u 20)
vw2   vdd_w2 vdd_w1 pulse(0 30m 56.5u  2n 2n 498n 1u 20)
vw3   vdd_w3 vdd_w2 pulse(0 30m 77.0u  2n 2n 498n 1u 20)
vw4   vdd_w4 vdd_w3 pulse(0 30m 96.5u  2n 2n 498n 1u 20)
vw5   vdd_w5 vdd_w4 pulse(0 30m 117.0u 2n 2n 498n 1u 20)
vw6   vdd_w6 vdd_w5 pulse(0 30m 136.5u 2n 2n 498n 1u 20)
vw7   vdd    vdd_w6 pulse(0 30m 157.0u 2n 2n 498n 1u 36)
vrst  rst_src 0 pwl(0 0 2.2u 0 2.201u {vdd} 157.1u {vdd} 157.101u 0 157.2u 0 157.201u {vdd})

* ---- Input
* half an LSB above the mid-scale transition
vinp vinp_src 0 {vcm+vd/2}
vinn vinn_src 0 {vcm-vd/2}

.control
set num_threads=1
* The comparator runs extracted: its netlist is flat and keeps the schematic's
* net names, so the latch node xlat/ln is xcore.xcomp.xlat_ln.
save vinp_src vinn_src vdd samp_top samp_in valid cal_done
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ xcore.cc xcore.xcomp.xlat_ln xcore.xcomp.xlat_lp
* Every clock, control and input edge is a breakpoint, so the 100 ns step bound
* only acts where nothing switches. The run stops once to place the wave.
* At the stop ngspice prints "Too many iterations without convergence", the
* message left by the first operating-point attempt that gmin stepping then
* solved. The run goes on from there.
* truncation tolerance, as the fixture explains
set xtrtol=3
stop when time = 36.45u
tran 10n 192.6u 0 100n

* ---- Clock delay and firing time of the quiet conversion
* taken on its most significant trial, whose comparator clock rises just after 27 us
let vhalf = 0.5*v(vdd)[0]
let split = abs(v(xcore.xcomp.xlat_ln) - v(xcore.xcomp.xlat_lp))
meas tran tclock when v(xcore.cc)=$&vhalf rise=1 td=26.9u
meas tran tfired when split=$&vhalf rise=1 td=26.9u
let delay = tclock - 27u
let fire = tfired - tclock
let clock_delay_ns = 1e9*delay
let fire_ns = 1e9*fire
print clock_delay_ns fire_ns

* ---- Segment delays
* A pulse's edge is centred 1 ns after its start; a falling edge comes 500 ns after its rise.
let before = 27u - 10u + delay - 5n - 1n
let after = before + 10n
let firing = before + 5n + fire
let start1 = before + 20u
let start2 = before + 40u - 500n
let start3 = after + 60u
let start4 = after + 80u - 500n
let start5 = firing + 100u
let start6 = firing + 120u - 500n
let start7 = firing + 140u
alter @vw1[pulse] = [ 0 0.03 $&start1 2e-9 2e-9 4.98e-7 1e-6 20 ]
alter @vw2[pulse] = [ 0 0.03 $&start2 2e-9 2e-9 4.98e-7 1e-6 20 ]
alter @vw3[pulse] = [ 0 0.03 $&start3 2e-9 2e-9 4.98e-7 1e-6 20 ]
alter @vw4[pulse] = [ 0 0.03 $&start4 2e-9 2e-9 4.98e-7 1e-6 20 ]
alter @vw5[pulse] = [ 0 0.03 $&start5 2e-9 2e-9 4.98e-7 1e-6 20 ]
alter @vw6[pulse] = [ 0 0.03 $&start6 2e-9 2e-9 4.98e-7 1e-6 20 ]
alter @vw7[pulse] = [ 0 0.03 $&start7 2e-9 2e-9 4.98e-7 1e-6 36 ]
resume


* ---- Cost
* CPU time of this ngspice process, from its own process status
set dollar = "$"
shell sh -c "cat /proc/$dollar{PPID}/stat > adc_psrr.procstat"
rusage all > adc_psrr.stats
listing e > adc_psrr.listing
write adc_psrr.raw
.endc

.end
