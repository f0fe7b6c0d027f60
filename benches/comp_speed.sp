comp_speed: comparator decision time and energy for a 1 mV input
* ----------------------------------------------------------------------------
* comp_speed.sp: comparator decision time and energy
* ----------------------------------------------------------------------------
* Three decisions of 1 us each with the clock high for 500 ns, as in a trial:
* -1 mV to set q low, +1 mV (q rises), -1 mV (q falls). The input flips 200 ns
* into each reset phase.

* ---- Supply
vdd vdd 0 {vdd}

* ---- Comparator at trim code 0
xdut inp inn clk tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q vdd 0 kabsar_comp

* ---- Top plates
* vcm +/- 0.5 mV through 100 Ohm into the 10 pF of each DAC
vsp srcp 0 pwl(0 {vcm-0.5m} 1.2u {vcm-0.5m} 1.201u {vcm+0.5m} 2.2u {vcm+0.5m} 2.201u {vcm-0.5m})
vsn srcn 0 pwl(0 {vcm+0.5m} 1.2u {vcm+0.5m} 1.201u {vcm-0.5m} 2.2u {vcm-0.5m} 2.201u {vcm+0.5m})
xrsp srcp inp 0 rsil w=1u l=13u
xrsn srcn inn 0 rsil w=1u l=13u
xctp inp 0 cap_cmim w=81.6u l=81.6u
xctn inn 0 cap_cmim w=81.6u l=81.6u

* ---- Clock
* 1 ns edges through 1 kOhm, high for the second half of each 1 us cycle
vck ckdrv 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
xrck ckdrv clk 0 rsil w=0.5u l=71u

* ---- Trim code 0
vtr tz 0 0
xrp4 tz tp4 0 rsil w=0.5u l=71u
xrp3 tz tp3 0 rsil w=0.5u l=71u
xrp2 tz tp2 0 rsil w=0.5u l=71u
xrp1 tz tp1 0 rsil w=0.5u l=71u
xrp0 tz tp0 0 rsil w=0.5u l=71u
xrn4 tz tn4 0 rsil w=0.5u l=71u
xrn3 tz tn3 0 rsil w=0.5u l=71u
xrn2 tz tn2 0 rsil w=0.5u l=71u
xrn1 tz tn1 0 rsil w=0.5u l=71u
xrn0 tz tn0 0 rsil w=0.5u l=71u

* ---- Output load
* first stage of the control buffer that follows q
xlp qload q vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xln qload q 0   0   sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Time-step guard
* Gear damps the latch's regeneration when a step exceeds about its time constant,
* which can leave the latch balanced or flip it the wrong way. This source puts a
* breakpoint every 50 ps through the first 40 ns of each evaluation.
vguard guard 0 pwl(
+ 0 0 0.05n 0 0.1n 0 0.15n 0 0.2n 0 0.25n 0 0.3n 0 0.35n 0 0.4n 0 0.45n 0
+ 0.5n 0 0.55n 0 0.6n 0 0.65n 0 0.7n 0 0.75n 0 0.8n 0 0.85n 0 0.9n 0 0.95n 0
+ 1n 0 1.05n 0 1.1n 0 1.15n 0 1.2n 0 1.25n 0 1.3n 0 1.35n 0 1.4n 0 1.45n 0
+ 1.5n 0 1.55n 0 1.6n 0 1.65n 0 1.7n 0 1.75n 0 1.8n 0 1.85n 0 1.9n 0 1.95n 0
+ 2n 0 2.05n 0 2.1n 0 2.15n 0 2.2n 0 2.25n 0 2.3n 0 2.35n 0 2.4n 0 2.45n 0
+ 2.5n 0 2.55n 0 2.6n 0 2.65n 0 2.7n 0 2.75n 0 2.8n 0 2.85n 0 2.9n 0 2.95n 0
+ 3n 0 3.05n 0 3.1n 0 3.15n 0 3.2n 0 3.25n 0 3.3n 0 3.35n 0 3.4n 0 3.45n 0
+ 3.5n 0 3.55n 0 3.6n 0 3.65n 0 3.7n 0 3.75n 0 3.8n 0 3.85n 0 3.9n 0 3.95n 0
+ 4n 0 4.05n 0 4.1n 0 4.15n 0 4.2n 0 4.25n 0 4.3n 0 4.35n 0 4.4n 0 4.45n 0
+ 4.5n 0 4.55n 0 4.6n 0 4.65n 0 4.7n 0 4.75n 0 4.8n 0 4.85n 0 4.9n 0 4.95n 0
+ 5n 0 5.05n 0 5.1n 0 5.15n 0 5.2n 0 5.25n 0 5.3n 0 5.35n 0 5.4n 0 5.45n 0
+ 5.5n 0 5.55n 0 5.6n 0 5.65n 0 5.7n 0 5.75n 0 5.8n 0 5.85n 0 5.9n 0 5.95n 0
+ 6n 0 6.05n 0 6.1n 0 6.15n 0 6.2n 0 6.25n 0 6.3n 0 6.35n 0 6.4n 0 6.45n 0
+ 6.5n 0 6.55n 0 6.6n 0 6.65n 0 6.7n 0 6.75n 0 6.8n 0 6.85n 0 6.9n 0 6.95n 0
+ 7n 0 7.05n 0 7.1n 0 7.15n 0 7.2n 0 7.25n 0 7.3n 0 7.35n 0 7.4n 0 7.45n 0
+ 7.5n 0 7.55n 0 7.6n 0 7.65n 0 7.7n 0 7.75n 0 7.8n 0 7.85n 0 7.9n 0 7.95n 0
+ 8n 0 8.05n 0 8.1n 0 8.15n 0 8.2n 0 8.25n 0 8.3n 0 8.35n 0 8.4n 0 8.45n 0
+ 8.5n 0 8.55n 0 8.6n 0 8.65n 0 8.7n 0 8.75n 0 8.8n 0 8.85n 0 8.9n 0 8.95n 0
+ 9n 0 9.05n 0 9.1n 0 9.15n 0 9.2n 0 9.25n 0 9.3n 0 9.35n 0 9.4n 0 9.45n 0
+ 9.5n 0 9.55n 0 9.6n 0 9.65n 0 9.7n 0 9.75n 0 9.8n 0 9.85n 0 9.9n 0 9.95n 0
+ 10n 0 10.05n 0 10.1n 0 10.15n 0 10.2n 0 10.25n 0 10.3n 0 10.35n 0 10.4n 0 10.45n 0
+ 10.5n 0 10.55n 0 10.6n 0 10.65n 0 10.7n 0 10.75n 0 10.8n 0 10.85n 0 10.9n 0 10.95n 0
+ 11n 0 11.05n 0 11.1n 0 11.15n 0 11.2n 0 11.25n 0 11.3n 0 11.35n 0 11.4n 0 11.45n 0
+ 11.5n 0 11.55n 0 11.6n 0 11.65n 0 11.7n 0 11.75n 0 11.8n 0 11.85n 0 11.9n 0 11.95n 0
+ 12n 0 12.05n 0 12.1n 0 12.15n 0 12.2n 0 12.25n 0 12.3n 0 12.35n 0 12.4n 0 12.45n 0
+ 12.5n 0 12.55n 0 12.6n 0 12.65n 0 12.7n 0 12.75n 0 12.8n 0 12.85n 0 12.9n 0 12.95n 0
+ 13n 0 13.05n 0 13.1n 0 13.15n 0 13.2n 0 13.25n 0 13.3n 0 13.35n 0 13.4n 0 13.45n 0
+ 13.5n 0 13.55n 0 13.6n 0 13.65n 0 13.7n 0 13.75n 0 13.8n 0 13.85n 0 13.9n 0 13.95n 0
+ 14n 0 14.05n 0 14.1n 0 14.15n 0 14.2n 0 14.25n 0 14.3n 0 14.35n 0 14.4n 0 14.45n 0
+ 14.5n 0 14.55n 0 14.6n 0 14.65n 0 14.7n 0 14.75n 0 14.8n 0 14.85n 0 14.9n 0 14.95n 0
+ 15n 0 15.05n 0 15.1n 0 15.15n 0 15.2n 0 15.25n 0 15.3n 0 15.35n 0 15.4n 0 15.45n 0
+ 15.5n 0 15.55n 0 15.6n 0 15.65n 0 15.7n 0 15.75n 0 15.8n 0 15.85n 0 15.9n 0 15.95n 0
+ 16n 0 16.05n 0 16.1n 0 16.15n 0 16.2n 0 16.25n 0 16.3n 0 16.35n 0 16.4n 0 16.45n 0
+ 16.5n 0 16.55n 0 16.6n 0 16.65n 0 16.7n 0 16.75n 0 16.8n 0 16.85n 0 16.9n 0 16.95n 0
+ 17n 0 17.05n 0 17.1n 0 17.15n 0 17.2n 0 17.25n 0 17.3n 0 17.35n 0 17.4n 0 17.45n 0
+ 17.5n 0 17.55n 0 17.6n 0 17.65n 0 17.7n 0 17.75n 0 17.8n 0 17.85n 0 17.9n 0 17.95n 0
+ 18n 0 18.05n 0 18.1n 0 18.15n 0 18.2n 0 18.25n 0 18.3n 0 18.35n 0 18.4n 0 18.45n 0
+ 18.5n 0 18.55n 0 18.6n 0 18.65n 0 18.7n 0 18.75n 0 18.8n 0 18.85n 0 18.9n 0 18.95n 0
+ 19n 0 19.05n 0 19.1n 0 19.15n 0 19.2n 0 19.25n 0 19.3n 0 19.35n 0 19.4n 0 19.45n 0
+ 19.5n 0 19.55n 0 19.6n 0 19.65n 0 19.7n 0 19.75n 0 19.8n 0 19.85n 0 19.9n 0 19.95n 0
+ 20n 0 20.05n 0 20.1n 0 20.15n 0 20.2n 0 20.25n 0 20.3n 0 20.35n 0 20.4n 0 20.45n 0
+ 20.5n 0 20.55n 0 20.6n 0 20.65n 0 20.7n 0 20.75n 0 20.8n 0 20.85n 0 20.9n 0 20.95n 0
+ 21n 0 21.05n 0 21.1n 0 21.15n 0 21.2n 0 21.25n 0 21.3n 0 21.35n 0 21.4n 0 21.45n 0
+ 21.5n 0 21.55n 0 21.6n 0 21.65n 0 21.7n 0 21.75n 0 21.8n 0 21.85n 0 21.9n 0 21.95n 0
+ 22n 0 22.05n 0 22.1n 0 22.15n 0 22.2n 0 22.25n 0 22.3n 0 22.35n 0 22.4n 0 22.45n 0
+ 22.5n 0 22.55n 0 22.6n 0 22.65n 0 22.7n 0 22.75n 0 22.8n 0 22.85n 0 22.9n 0 22.95n 0
+ 23n 0 23.05n 0 23.1n 0 23.15n 0 23.2n 0 23.25n 0 23.3n 0 23.35n 0 23.4n 0 23.45n 0
+ 23.5n 0 23.55n 0 23.6n 0 23.65n 0 23.7n 0 23.75n 0 23.8n 0 23.85n 0 23.9n 0 23.95n 0
+ 24n 0 24.05n 0 24.1n 0 24.15n 0 24.2n 0 24.25n 0 24.3n 0 24.35n 0 24.4n 0 24.45n 0
+ 24.5n 0 24.55n 0 24.6n 0 24.65n 0 24.7n 0 24.75n 0 24.8n 0 24.85n 0 24.9n 0 24.95n 0
+ 25n 0 25.05n 0 25.1n 0 25.15n 0 25.2n 0 25.25n 0 25.3n 0 25.35n 0 25.4n 0 25.45n 0
+ 25.5n 0 25.55n 0 25.6n 0 25.65n 0 25.7n 0 25.75n 0 25.8n 0 25.85n 0 25.9n 0 25.95n 0
+ 26n 0 26.05n 0 26.1n 0 26.15n 0 26.2n 0 26.25n 0 26.3n 0 26.35n 0 26.4n 0 26.45n 0
+ 26.5n 0 26.55n 0 26.6n 0 26.65n 0 26.7n 0 26.75n 0 26.8n 0 26.85n 0 26.9n 0 26.95n 0
+ 27n 0 27.05n 0 27.1n 0 27.15n 0 27.2n 0 27.25n 0 27.3n 0 27.35n 0 27.4n 0 27.45n 0
+ 27.5n 0 27.55n 0 27.6n 0 27.65n 0 27.7n 0 27.75n 0 27.8n 0 27.85n 0 27.9n 0 27.95n 0
+ 28n 0 28.05n 0 28.1n 0 28.15n 0 28.2n 0 28.25n 0 28.3n 0 28.35n 0 28.4n 0 28.45n 0
+ 28.5n 0 28.55n 0 28.6n 0 28.65n 0 28.7n 0 28.75n 0 28.8n 0 28.85n 0 28.9n 0 28.95n 0
+ 29n 0 29.05n 0 29.1n 0 29.15n 0 29.2n 0 29.25n 0 29.3n 0 29.35n 0 29.4n 0 29.45n 0
+ 29.5n 0 29.55n 0 29.6n 0 29.65n 0 29.7n 0 29.75n 0 29.8n 0 29.85n 0 29.9n 0 29.95n 0
+ 30n 0 30.05n 0 30.1n 0 30.15n 0 30.2n 0 30.25n 0 30.3n 0 30.35n 0 30.4n 0 30.45n 0
+ 30.5n 0 30.55n 0 30.6n 0 30.65n 0 30.7n 0 30.75n 0 30.8n 0 30.85n 0 30.9n 0 30.95n 0
+ 31n 0 31.05n 0 31.1n 0 31.15n 0 31.2n 0 31.25n 0 31.3n 0 31.35n 0 31.4n 0 31.45n 0
+ 31.5n 0 31.55n 0 31.6n 0 31.65n 0 31.7n 0 31.75n 0 31.8n 0 31.85n 0 31.9n 0 31.95n 0
+ 32n 0 32.05n 0 32.1n 0 32.15n 0 32.2n 0 32.25n 0 32.3n 0 32.35n 0 32.4n 0 32.45n 0
+ 32.5n 0 32.55n 0 32.6n 0 32.65n 0 32.7n 0 32.75n 0 32.8n 0 32.85n 0 32.9n 0 32.95n 0
+ 33n 0 33.05n 0 33.1n 0 33.15n 0 33.2n 0 33.25n 0 33.3n 0 33.35n 0 33.4n 0 33.45n 0
+ 33.5n 0 33.55n 0 33.6n 0 33.65n 0 33.7n 0 33.75n 0 33.8n 0 33.85n 0 33.9n 0 33.95n 0
+ 34n 0 34.05n 0 34.1n 0 34.15n 0 34.2n 0 34.25n 0 34.3n 0 34.35n 0 34.4n 0 34.45n 0
+ 34.5n 0 34.55n 0 34.6n 0 34.65n 0 34.7n 0 34.75n 0 34.8n 0 34.85n 0 34.9n 0 34.95n 0
+ 35n 0 35.05n 0 35.1n 0 35.15n 0 35.2n 0 35.25n 0 35.3n 0 35.35n 0 35.4n 0 35.45n 0
+ 35.5n 0 35.55n 0 35.6n 0 35.65n 0 35.7n 0 35.75n 0 35.8n 0 35.85n 0 35.9n 0 35.95n 0
+ 36n 0 36.05n 0 36.1n 0 36.15n 0 36.2n 0 36.25n 0 36.3n 0 36.35n 0 36.4n 0 36.45n 0
+ 36.5n 0 36.55n 0 36.6n 0 36.65n 0 36.7n 0 36.75n 0 36.8n 0 36.85n 0 36.9n 0 36.95n 0
+ 37n 0 37.05n 0 37.1n 0 37.15n 0 37.2n 0 37.25n 0 37.3n 0 37.35n 0 37.4n 0 37.45n 0
+ 37.5n 0 37.55n 0 37.6n 0 37.65n 0 37.7n 0 37.75n 0 37.8n 0 37.85n 0 37.9n 0 37.95n 0
+ 38n 0 38.05n 0 38.1n 0 38.15n 0 38.2n 0 38.25n 0 38.3n 0 38.35n 0 38.4n 0 38.45n 0
+ 38.5n 0 38.55n 0 38.6n 0 38.65n 0 38.7n 0 38.75n 0 38.8n 0 38.85n 0 38.9n 0 38.95n 0
+ 39n 0 39.05n 0 39.1n 0 39.15n 0 39.2n 0 39.25n 0 39.3n 0 39.35n 0 39.4n 0 39.45n 0
+ 39.5n 0 39.55n 0 39.6n 0 39.65n 0 39.7n 0 39.75n 0 39.8n 0 39.85n 0 39.9n 0 39.95n 0
+ 40n 0 1000n 0
+ r=0 td=0.5u)

.ic v(q)=0

.control
set num_threads=1
save v(clk) v(q) i(vdd) v(inp) v(inn) v(vdd)
tran 0.1n 3.6u 0 2n

* ---- Decisions
let vhalf = 0.5*v(vdd)[0]
let q1 = vhalf
let q2 = vhalf
let q3 = vhalf
meas tran q1 find v(q) at=0.999u
meas tran q2 find v(q) at=1.999u
meas tran q3 find v(q) at=2.999u
let right = (q1 lt vhalf) and (q2 gt vhalf) and (q3 lt vhalf)

* ---- Decision times
let trise = -1
let tfall = -1
meas tran trise trig v(clk) val=$&vhalf rise=2 targ v(q) val=$&vhalf rise=1 td=1.4u
meas tran tfall trig v(clk) val=$&vhalf rise=3 targ v(q) val=$&vhalf fall=1 td=2.4u

* ---- Energy of one decision cycle
let qpos = 1
let qneg = 1
meas tran qpos integ i(vdd) from=1.5u to=2.5u
meas tran qneg integ i(vdd) from=2.5u to=3.5u

if right eq 0
  echo "error: wrong decision, q = $&q1 $&q2 $&q3 V at the ends of the three evaluations"
else
  if (trise gt 0) and (tfall gt 0) and (qpos lt 0) and (qneg lt 0)
    let tdec_ns = 1e9*trise
    if tfall gt trise
      let tdec_ns = 1e9*tfall
    end
    let energy_pj = -2e12*vhalf*qpos
    if qneg lt qpos
      let energy_pj = -2e12*vhalf*qneg
    end
    print tdec_ns
    print energy_pj
  else
    echo "error: a decision-time or charge measure did not run"
  end
end
.endc

.end
