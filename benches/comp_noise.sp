comp_noise: comparator input-referred noise, .noise estimate at decision time
* ----------------------------------------------------------------------------
* comp_noise.sp: preamplifier noise over the integration window
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate from .noise. A transient of the
* trimmed comparator gives the integration time (clock edge to latch firing)
* and the output level at that moment. A second preamplifier, biased with its
* clock high and its outputs held at that level, then gets a .noise, and the
* input-referred density is integrated over |sin(pi f T)/(pi f T)|^2 of that
* integration time. The kT/C noise sampled by the output resets and the
* latch's own noise are not in this figure.

* ---- Supply
vdd vdd 0 {vdd}

* ============================================================================
* Transient: comparator at trim code 0
* ============================================================================
xdut inp inn clk tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q vdd 0 kabsar_comp

* ---- Top plates, vcm + 0.5 mV and vcm - 0.5 mV
vsp srcp 0 {vcm+0.5m}
vsn srcn 0 {vcm-0.5m}
xrsp srcp inp 0 rsil w=1u l=13u
xrsn srcn inn 0 rsil w=1u l=13u
xctp inp 0 cap_cmim w=81.6u l=81.6u
xctn inn 0 cap_cmim w=81.6u l=81.6u

* ---- Clock, one evaluation from 100 ns
vck ckdrv 0 pulse(0 {vdd} 100n 1n 1n 499n 1u)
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

* ============================================================================
* Noise: preamplifier alone at the operating point of the firing moment
* ============================================================================
xnz ninp ninn vdd noutp noutn nclkb vdd 0 kabsar_preamp

* ---- Inputs
* vdiff carries the AC input, so .noise refers the output to it
vcmn ncm 0 {vcm}
xrnp ncm ninpr 0 rsil w=1u l=13u
vdiff ninp ninpr dc 0 ac 1
xrnn ncm ninn 0 rsil w=1u l=13u
xcnp ninp 0 cap_cmim w=81.6u l=81.6u
xcnn ninn 0 cap_cmim w=81.6u l=81.6u

* ---- Output bias
* The outputs integrate and have no DC level of their own, so each is held at the
* firing level through a 1 H choke that is open at the frequencies that count.
vbp nbp 0 0.3
vbn nbn 0 0.3
lbp noutp nbp 1
lbn noutn nbn 1

.options sparse

.control
set num_threads=1
save v(clk) v(xdut.xlat.ln) v(xdut.xlat.lp) v(xdut.outp) v(xdut.outn) v(vdd)
* Gear damps the latch's regeneration when a step exceeds about its time
* constant, so the whole run is held to 50 ps steps.
tran 10p 200n 0 50p

* ---- Integration time
* The latch fires when its two nodes have split by half the supply.
let vhalf = 0.5*v(vdd)[0]
let tclk = -1
let tfire = 1
let split = abs(v(xdut.xlat.ln) - v(xdut.xlat.lp))
meas tran tclk when v(clk)=$&vhalf rise=1
meas tran tfire when split=$&vhalf rise=1 td=100n
if (tclk lt 0) or (tfire gt 0.5u)
  echo "error: the clock edge or the latch firing was not found"
else
  let tint = tfire - tclk
  let tint_ns = 1e9*tint
  let vfire = -1
  meas tran vop find v(xdut.outp) at=$&tfire
  meas tran von find v(xdut.outn) at=$&tfire
  let vfire = 0.5*(vop + von)
  print tint_ns
  set tint_value = "$&tint"

  * ---- Noise at the firing level
  alter vbp = $&vfire
  alter vbn = $&vfire
  save all
  noise v(noutp, noutn) vdiff dec 40 1k 100g
  setplot noise1
  let f = frequency
  let x = pi*f*$tint_value
  let window = (sin(x)/x)^2
  let density = inoise_spectrum^2*window
  let n = length(f)
  let upper = density[1,n-1]
  let lower = density[0,n-2]
  let fupper = f[1,n-1]
  let flower = f[0,n-2]
  let area = 0.5*mean((upper + lower)*(fupper - flower))*(n - 1)
  let vn_rms_mv = 1e3*sqrt(area)
  if (vn_rms_mv gt 0) and (vn_rms_mv lt 100)
    print vn_rms_mv
  else
    echo "error: the integrated noise is not a finite positive number"
  end
end
.endc

.end
