comp_speed: comparator decision time and energy for a 1 mV input at trim codes 0 and +-31
* ----------------------------------------------------------------------------
* comp_speed.sp: comparator decision time and energy at three trim codes
* ----------------------------------------------------------------------------

* vfirst is the differential input of the first and third decisions, vsecond
* that of the second. trimp and trimn turn every bit of one bank on.
.param vfirst=-1m vsecond=1m trimp=0 trimn=0 tclk=0.5u guardat=0.5u

* ---- Supply
vdd vdd 0 {vdd}

* ---- Comparator
xdut inp inn clk tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q vdd 0 kabsar_comp

* ---- Top plates
* vcm +/- half the input through 100 Ohm into the 10 pF of each DAC, switched
* 200 ns into the reset phases before the second and third decisions
vsp srcp 0 pwl(0 {vcm+0.5*vfirst} 1.2u {vcm+0.5*vfirst} 1.201u {vcm+0.5*vsecond} 2.2u {vcm+0.5*vsecond} 2.201u {vcm+0.5*vfirst})
vsn srcn 0 pwl(0 {vcm-0.5*vfirst} 1.2u {vcm-0.5*vfirst} 1.201u {vcm-0.5*vsecond} 2.2u {vcm-0.5*vsecond} 2.201u {vcm-0.5*vfirst})
xrsp srcp inp 0 rsil w=1u l=13u
xrsn srcn inn 0 rsil w=1u l=13u
xctp inp 0 cap_cmim w=81.6u l=81.6u
xctn inn 0 cap_cmim w=81.6u l=81.6u

* ---- Clock
* 1 ns edges through 1 kOhm, high for 500 ns from tclk in each 1 us cycle
vck ckdrv 0 pulse(0 {vdd} {tclk} 1n 1n 499n 1u)
xrck ckdrv clk 0 rsil w=0.5u l=71u

* ---- Trim banks
vtp tpdrv 0 {trimp*vdd}
vtn tndrv 0 {trimn*vdd}
xrp4 tpdrv tp4 0 rsil w=0.5u l=71u
xrp3 tpdrv tp3 0 rsil w=0.5u l=71u
xrp2 tpdrv tp2 0 rsil w=0.5u l=71u
xrp1 tpdrv tp1 0 rsil w=0.5u l=71u
xrp0 tpdrv tp0 0 rsil w=0.5u l=71u
xrn4 tndrv tn4 0 rsil w=0.5u l=71u
xrn3 tndrv tn3 0 rsil w=0.5u l=71u
xrn2 tndrv tn2 0 rsil w=0.5u l=71u
xrn1 tndrv tn1 0 rsil w=0.5u l=71u
xrn0 tndrv tn0 0 rsil w=0.5u l=71u

* ---- Output load
* first stage of the control buffer that follows q
xlp qload q vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xln qload q 0   0   sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Time-step guard
* Gear damps the latch's regeneration when a step exceeds about its time constant,
* which can leave the latch balanced or flip it the wrong way. This source puts a
* breakpoint every 100 ps through the first 60 ns of each evaluation, once a
* microsecond from guardat. ngspice restarts from a short step at each breakpoint
* and at most doubles it, so steps stay at about 50 ps or less.
.subckt step_guard node params: start=1
vpwl node 0 pwl(
+ 0 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0
+ 1n 0 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0
+ 2n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0
+ 3n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0 3.9n 0
+ 4n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0
+ 5n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0
+ 6n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0
+ 7n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0 7.8n 0 7.9n 0
+ 8n 0 8.1n 0 8.2n 0 8.3n 0 8.4n 0 8.5n 0 8.6n 0 8.7n 0 8.8n 0 8.9n 0
+ 9n 0 9.1n 0 9.2n 0 9.3n 0 9.4n 0 9.5n 0 9.6n 0 9.7n 0 9.8n 0 9.9n 0
+ 10n 0 10.1n 0 10.2n 0 10.3n 0 10.4n 0 10.5n 0 10.6n 0 10.7n 0 10.8n 0 10.9n 0
+ 11n 0 11.1n 0 11.2n 0 11.3n 0 11.4n 0 11.5n 0 11.6n 0 11.7n 0 11.8n 0 11.9n 0
+ 12n 0 12.1n 0 12.2n 0 12.3n 0 12.4n 0 12.5n 0 12.6n 0 12.7n 0 12.8n 0 12.9n 0
+ 13n 0 13.1n 0 13.2n 0 13.3n 0 13.4n 0 13.5n 0 13.6n 0 13.7n 0 13.8n 0 13.9n 0
+ 14n 0 14.1n 0 14.2n 0 14.3n 0 14.4n 0 14.5n 0 14.6n 0 14.7n 0 14.8n 0 14.9n 0
+ 15n 0 15.1n 0 15.2n 0 15.3n 0 15.4n 0 15.5n 0 15.6n 0 15.7n 0 15.8n 0 15.9n 0
+ 16n 0 16.1n 0 16.2n 0 16.3n 0 16.4n 0 16.5n 0 16.6n 0 16.7n 0 16.8n 0 16.9n 0
+ 17n 0 17.1n 0 17.2n 0 17.3n 0 17.4n 0 17.5n 0 17.6n 0 17.7n 0 17.8n 0 17.9n 0
+ 18n 0 18.1n 0 18.2n 0 18.3n 0 18.4n 0 18.5n 0 18.6n 0 18.7n 0 18.8n 0 18.9n 0
+ 19n 0 19.1n 0 19.2n 0 19.3n 0 19.4n 0 19.5n 0 19.6n 0 19.7n 0 19.8n 0 19.9n 0
+ 20n 0 20.1n 0 20.2n 0 20.3n 0 20.4n 0 20.5n 0 20.6n 0 20.7n 0 20.8n 0 20.9n 0
+ 21n 0 21.1n 0 21.2n 0 21.3n 0 21.4n 0 21.5n 0 21.6n 0 21.7n 0 21.8n 0 21.9n 0
+ 22n 0 22.1n 0 22.2n 0 22.3n 0 22.4n 0 22.5n 0 22.6n 0 22.7n 0 22.8n 0 22.9n 0
+ 23n 0 23.1n 0 23.2n 0 23.3n 0 23.4n 0 23.5n 0 23.6n 0 23.7n 0 23.8n 0 23.9n 0
+ 24n 0 24.1n 0 24.2n 0 24.3n 0 24.4n 0 24.5n 0 24.6n 0 24.7n 0 24.8n 0 24.9n 0
+ 25n 0 25.1n 0 25.2n 0 25.3n 0 25.4n 0 25.5n 0 25.6n 0 25.7n 0 25.8n 0 25.9n 0
+ 26n 0 26.1n 0 26.2n 0 26.3n 0 26.4n 0 26.5n 0 26.6n 0 26.7n 0 26.8n 0 26.9n 0
+ 27n 0 27.1n 0 27.2n 0 27.3n 0 27.4n 0 27.5n 0 27.6n 0 27.7n 0 27.8n 0 27.9n 0
+ 28n 0 28.1n 0 28.2n 0 28.3n 0 28.4n 0 28.5n 0 28.6n 0 28.7n 0 28.8n 0 28.9n 0
+ 29n 0 29.1n 0 29.2n 0 29.3n 0 29.4n 0 29.5n 0 29.6n 0 29.7n 0 29.8n 0 29.9n 0
+ 30n 0 30.1n 0 30.2n 0 30.3n 0 30.4n 0 30.5n 0 30.6n 0 30.7n 0 30.8n 0 30.9n 0
+ 31n 0 31.1n 0 31.2n 0 31.3n 0 31.4n 0 31.5n 0 31.6n 0 31.7n 0 31.8n 0 31.9n 0
+ 32n 0 32.1n 0 32.2n 0 32.3n 0 32.4n 0 32.5n 0 32.6n 0 32.7n 0 32.8n 0 32.9n 0
+ 33n 0 33.1n 0 33.2n 0 33.3n 0 33.4n 0 33.5n 0 33.6n 0 33.7n 0 33.8n 0 33.9n 0
+ 34n 0 34.1n 0 34.2n 0 34.3n 0 34.4n 0 34.5n 0 34.6n 0 34.7n 0 34.8n 0 34.9n 0
+ 35n 0 35.1n 0 35.2n 0 35.3n 0 35.4n 0 35.5n 0 35.6n 0 35.7n 0 35.8n 0 35.9n 0
+ 36n 0 36.1n 0 36.2n 0 36.3n 0 36.4n 0 36.5n 0 36.6n 0 36.7n 0 36.8n 0 36.9n 0
+ 37n 0 37.1n 0 37.2n 0 37.3n 0 37.4n 0 37.5n 0 37.6n 0 37.7n 0 37.8n 0 37.9n 0
+ 38n 0 38.1n 0 38.2n 0 38.3n 0 38.4n 0 38.5n 0 38.6n 0 38.7n 0 38.8n 0 38.9n 0
+ 39n 0 39.1n 0 39.2n 0 39.3n 0 39.4n 0 39.5n 0 39.6n 0 39.7n 0 39.8n 0 39.9n 0
+ 40n 0 40.1n 0 40.2n 0 40.3n 0 40.4n 0 40.5n 0 40.6n 0 40.7n 0 40.8n 0 40.9n 0
+ 41n 0 41.1n 0 41.2n 0 41.3n 0 41.4n 0 41.5n 0 41.6n 0 41.7n 0 41.8n 0 41.9n 0
+ 42n 0 42.1n 0 42.2n 0 42.3n 0 42.4n 0 42.5n 0 42.6n 0 42.7n 0 42.8n 0 42.9n 0
+ 43n 0 43.1n 0 43.2n 0 43.3n 0 43.4n 0 43.5n 0 43.6n 0 43.7n 0 43.8n 0 43.9n 0
+ 44n 0 44.1n 0 44.2n 0 44.3n 0 44.4n 0 44.5n 0 44.6n 0 44.7n 0 44.8n 0 44.9n 0
+ 45n 0 45.1n 0 45.2n 0 45.3n 0 45.4n 0 45.5n 0 45.6n 0 45.7n 0 45.8n 0 45.9n 0
+ 46n 0 46.1n 0 46.2n 0 46.3n 0 46.4n 0 46.5n 0 46.6n 0 46.7n 0 46.8n 0 46.9n 0
+ 47n 0 47.1n 0 47.2n 0 47.3n 0 47.4n 0 47.5n 0 47.6n 0 47.7n 0 47.8n 0 47.9n 0
+ 48n 0 48.1n 0 48.2n 0 48.3n 0 48.4n 0 48.5n 0 48.6n 0 48.7n 0 48.8n 0 48.9n 0
+ 49n 0 49.1n 0 49.2n 0 49.3n 0 49.4n 0 49.5n 0 49.6n 0 49.7n 0 49.8n 0 49.9n 0
+ 50n 0 50.1n 0 50.2n 0 50.3n 0 50.4n 0 50.5n 0 50.6n 0 50.7n 0 50.8n 0 50.9n 0
+ 51n 0 51.1n 0 51.2n 0 51.3n 0 51.4n 0 51.5n 0 51.6n 0 51.7n 0 51.8n 0 51.9n 0
+ 52n 0 52.1n 0 52.2n 0 52.3n 0 52.4n 0 52.5n 0 52.6n 0 52.7n 0 52.8n 0 52.9n 0
+ 53n 0 53.1n 0 53.2n 0 53.3n 0 53.4n 0 53.5n 0 53.6n 0 53.7n 0 53.8n 0 53.9n 0
+ 54n 0 54.1n 0 54.2n 0 54.3n 0 54.4n 0 54.5n 0 54.6n 0 54.7n 0 54.8n 0 54.9n 0
+ 55n 0 55.1n 0 55.2n 0 55.3n 0 55.4n 0 55.5n 0 55.6n 0 55.7n 0 55.8n 0 55.9n 0
+ 56n 0 56.1n 0 56.2n 0 56.3n 0 56.4n 0 56.5n 0 56.6n 0 56.7n 0 56.8n 0 56.9n 0
+ 57n 0 57.1n 0 57.2n 0 57.3n 0 57.4n 0 57.5n 0 57.6n 0 57.7n 0 57.8n 0 57.9n 0
+ 58n 0 58.1n 0 58.2n 0 58.3n 0 58.4n 0 58.5n 0 58.6n 0 58.7n 0 58.8n 0 58.9n 0
+ 59n 0 59.1n 0 59.2n 0 59.3n 0 59.4n 0 59.5n 0 59.6n 0 59.7n 0 59.8n 0 59.9n 0
+ 60n 0
+ 1000n 0
+ r=0 td={start})
.ends step_guard

xguard guard step_guard start={guardat}

.ic v(q)=0

.control
set num_threads=1
option noinit
save v(clk) v(q) i(vdd)

* ---- Search settings
* pull is the expected trip shift of a full bank, which measured 15.4 to 19.9 mV
* over the corners
let vhalf      = 0.5*@vdd[dc]
let span       = 6.4m
let resolution = 0.05m
let pull       = 17.5m
let lead       = 5n
let window     = 60n
let longest    = 500n

* ---- State
* made before the first run, so it stays in the constant plot through destroy
let trip       = 0*vector(3)
let tdec       = 0*vector(3)
let energy     = 0
let failed     = 0
let code_index = 0
let bank_p     = 0
let bank_n     = 0
let code       = 0
let low        = 0
let high       = 0
let probe      = 0
let seen_low   = 0
let stage      = 0
let stop_time  = 0
let q_end      = 0
let decided    = 0
let delay      = 0
let vbelow     = 0
let vabove     = 0

repeat 3
  if failed eq 0
    let bank_p = code_index eq 1
    let bank_n = code_index eq 2
    let code = 31*(bank_p - bank_n)
    alterparam trimp = $&bank_p
    alterparam trimn = $&bank_n

    * ==========================================================================
    * Trip point
    * ==========================================================================
    * Single decisions from the reset operating point with the clock rising 5 ns
    * in. tmax holds every step to 50 ps, which costs fewer points than the guard.
    * The search decides at the top of its range, which must give 1, bisects down
    * to the resolution, and also decides at the bottom if no probe gave 0. The
    * ranges of codes +31 and -31 are centred on the code 0 trip point moved by
    * pull.
    alterparam tclk = $&lead
    alterparam guardat = 1
    let low = trip[0] + pull*(bank_p - bank_n) - span
    let high = low + 2*span
    let probe = high
    let seen_low = 0
    let stage = 0

    * stage 0 decides at the top, 1 bisects, 2 decides at the bottom and 3 ends
    while stage lt 3
      alterparam vfirst = $&probe
      reset
      let stop_time = lead + window
      tran 10p $&stop_time 0 50p
      let q_end = v(q)[length(time) - 1]
      let decided = q_end gt vhalf
      if abs(q_end - vhalf) lt 0.8*vhalf
        echo "error: q is $&q_end V at the end of a decision at $&probe V, code $&code"
        let failed = 1
        let stage = 3
      end

      * top of the range
      * q is read 1.25 times this decision's delay plus 20 ns after the clock.
      * Decisions near the trip point took up to 10% longer than this one. The
      * window is rounded up to a whole ns, because one stop time left a last
      * step of 6e-23 s, which ngspice stopped on as too small.
      * Without a decision the window grows fourfold, up to 500 ns. The delay
      * runs from the first samples of clk and q above vdd/2.
      if stage eq 0
        if decided
          let delay = vecmin(time + (v(q) lt vhalf)) - vecmin(time + (v(clk) lt vhalf))
          let window = 1n*ceil(1e9*(1.25*delay + 20n))
          if window gt longest
            let window = longest
          end
          let stage = 1
        else
          if window lt longest
            let window = 4*window
            if window gt longest
              let window = longest
            end
          else
            echo "error: no decision of 1 within 500 ns at the top of the range, $&probe V, code $&code"
            let failed = 1
            let stage = 3
          end
        end
      end

      * bottom of the range
      if stage eq 2
        if decided
          echo "error: the trip point lies below the range from $&low V, code $&code"
          let failed = 1
        end
        let stage = 3
      end

      * bisection
      if stage eq 1
        if decided
          let high = probe
        else
          let low = probe
          let seen_low = 1
        end
        let probe = 0.5*(low + high)
        if high - low lt 1.01*resolution
          let stage = 2 + seen_low
          let probe = low
        end
      end
      destroy all
    end
    let trip[code_index] = 0.5*(low + high)
  end

  if failed eq 0
    * ==========================================================================
    * Decisions at the trip point -1 mV, +1 mV and -1 mV
    * ==========================================================================
    * 1 us cycles as in a trial, each evaluation under the guard. A decision
    * later than the guard is timed from long steps, but it is over the limit
    * in any case.
    alterparam tclk = 0.5u
    alterparam guardat = 0.5u
    let vbelow = trip[code_index] - 1m
    let vabove = trip[code_index] + 1m
    alterparam vfirst = $&vbelow
    alterparam vsecond = $&vabove
    reset
    tran 0.1n 3.5u 0 2n

    let q1 = vhalf
    let q2 = vhalf
    let q3 = vhalf
    meas tran q1 find v(q) at=0.999u
    meas tran q2 find v(q) at=1.999u
    meas tran q3 find v(q) at=2.999u
    let right = (q1 lt vhalf) and (q2 gt vhalf) and (q3 lt vhalf)

    if right
      * q rises in the second evaluation and falls in the third
      let trise = -1
      let tfall = -1
      meas tran trise trig v(clk) val=$&vhalf rise=2 targ v(q) val=$&vhalf rise=1 td=1.4u
      meas tran tfall trig v(clk) val=$&vhalf rise=3 targ v(q) val=$&vhalf fall=1 td=2.4u

      * charge of one decision cycle, kept at code 0
      let qrise = 1
      let qfall = 1
      meas tran qrise integ i(vdd) from=1.5u to=2.5u
      meas tran qfall integ i(vdd) from=2.5u to=3.5u

      if (trise gt 0) and (tfall gt 0) and (qrise lt 0) and (qfall lt 0)
        let tdec[code_index] = trise
        if tfall gt trise
          let tdec[code_index] = tfall
        end
        if code_index eq 0
          let energy = -2*vhalf*qrise
          if qfall lt qrise
            let energy = -2*vhalf*qfall
          end
        end
      else
        echo "error: a decision-time or charge measure did not run at code $&code"
        let failed = 1
      end
    else
      echo "error: wrong decision at code $&code, q = $&q1 $&q2 $&q3 V at the ends of the three evaluations"
      let failed = 1
    end
    destroy all
  end
  let code_index = code_index + 1
end

* ---- Figures
if failed eq 0
  let trip_zero_mv  = 1e3*trip[0]
  let trip_plus_mv  = 1e3*trip[1]
  let trip_minus_mv = 1e3*trip[2]
  let tdec_zero_ns  = 1e9*tdec[0]
  let tdec_plus_ns  = 1e9*tdec[1]
  let tdec_minus_ns = 1e9*tdec[2]
  let tdec_ns       = 1e9*vecmax(tdec)
  let energy_pj     = 1e12*energy
  print trip_zero_mv
  print trip_plus_mv
  print trip_minus_mv
  print tdec_zero_ns
  print tdec_plus_ns
  print tdec_minus_ns
  print tdec_ns
  print energy_pj
end
.endc

.end
