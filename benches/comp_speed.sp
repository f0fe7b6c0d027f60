comp_speed: comparator decision time and energy for a 1 mV input
* ----------------------------------------------------------------------------
* comp_speed.sp: comparator decision time and energy
* ----------------------------------------------------------------------------
* Three decisions of 1 us each with the clock high for 500 ns, as in a trial:
* -1 mV to set q low, +1 mV (q rises), -1 mV (q falls). The input flips 300 ns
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

.ic v(q)=0

.control
set num_threads=1
save v(clk) v(q) i(vdd) v(inp) v(inn) v(vdd)
tran 0.1n 3.6u 0 0.5n

* ---- Decisions
let vhalf = 0.5*v(vdd)[0]
let q1 = -1
let q2 = -1
let q3 = -1
meas tran q1 find v(q) at=0.999u
meas tran q2 find v(q) at=1.999u
meas tran q3 find v(q) at=2.999u
let right = (q1 < vhalf) & (q1 > -0.5) & (q2 > vhalf) & (q3 < vhalf) & (q3 > -0.5)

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

if right = 0
  echo "error: wrong decision, q = $&q1 $&q2 $&q3 V at the ends of the three evaluations"
else
  if (trise > 0) & (tfall > 0) & (qpos < 0) & (qneg < 0)
    let tdec_ns = 1e9*trise
    if tfall > trise
      let tdec_ns = 1e9*tfall
    end
    let energy_pj = -2e12*vhalf*qpos
    if qneg < qpos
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
