comp_noise: comparator input-referred noise, .noise estimate at decision time
* ----------------------------------------------------------------------------
* comp_noise.sp: preamplifier noise over the integration window
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate from .noise. A transient of the
* trimmed comparator gives the integration time T and the output level at its
* end. A second preamplifier, biased with its tail on and its outputs held at
* that level, then gets a .noise, and the input-referred density is integrated
* over |sin(pi f T)/(pi f T)|^2. The kT/C noise sampled by the output resets
* and the latch's own noise are not in this figure.

* ---- Supply
vdd vdd 0 {vdd}

* ============================================================================
* Transient: comparator at trim code 0
* ============================================================================
* The noise row is judged on the schematic. kabsar_comp is drawn, and a deck
* that names it gets the extracted netlist, whose devices have no schematic
* names for the gm probes below. So the comparator is put together here from
* its schematic parts, as spice/kabsar_comp.spice connects them.
.include ../spice/kabsar_latch.spice
.include ../spice/kabsar_trim.spice
.subckt comp_schematic inp inn clk tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q vdd vss
xpre inp inn clk outp outn clkb sn sp vdd vss kabsar_preamp
xlat outp outn clk q qb sn sp vdd vss kabsar_latch
xtrp outp tp4 tp3 tp2 tp1 tp0 clkb vdd vss kabsar_trim
xtrn outn tn4 tn3 tn2 tn1 tn0 clkb vdd vss kabsar_trim
.ends comp_schematic
xdut inp inn clk tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q vdd 0 comp_schematic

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

* ---- Latch threshold replica
* A copy of one latch input device, drain at vdd and source at vss as at the
* start of an evaluation. Its gate is swept in a DC analysis only.
vrg rg 0 0
vrd vdd rd 0
xrep rd rg 0 0 sg13_lv_nmos w=4.00u l=0.40u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u

* ============================================================================
* Noise: preamplifier alone at the operating point of the decision
* ============================================================================
* the tail cut's gates at vss, as before the latch fires
xnz ninp ninn vdd noutp noutn nclkb 0 0 vdd 0 kabsar_preamp

* ---- Inputs
* The source resistance and top plate stay ahead of vac, so the AC input is the
* gate voltage itself and the RC is no part of the noise transfer.
vcmn ncm 0 {vcm}
xrnp ncm nrcp 0 rsil w=1u l=13u
xcnp nrcp 0 cap_cmim w=81.6u l=81.6u
vac ninp nrcp dc 0 ac 1
xrnn ncm ninn 0 rsil w=1u l=13u
xcnn ninn 0 cap_cmim w=81.6u l=81.6u

* ---- Output bias
* The outputs integrate and have no DC level of their own, so each is held at the
* decision level through a 1 H choke that is open at the frequencies that count.
vbp nbp 0 0.3
vbn nbn 0 0.3
lbp noutp nbp 1
lbn noutn nbn 1

.options sparse

.control
set num_threads=1

* ============================================================================
* Latch threshold
* ============================================================================
* The latch starts to decide when its input devices conduct. Its threshold is
* the gate voltage at which the replica carries 100 nA a square (1 uA), the
* usual constant-current threshold.
dc vrg 0 1 1m
let vthl = -1
meas dc vthl when i(vrd)=1u rise=1
if (vthl le 0) or (vthl ge 1)
  echo "error: the latch threshold was not found"
  quit 1
end
set vthl_value = "$&vthl"

* ============================================================================
* Integration time
* ============================================================================
* The tail must first lift the pair's sources by a few hundred mV, so the pair
* conducts some ns after clkb falls. T is therefore the pair's transconductance
* integrated from clkb falling through vdd/2 to the latch threshold, divided by
* its value there: the length of a constant-gm window that gives the same gain
* and, for noise that scales with gm, the same white variance. The evaluation
* ends when the preamp output common mode reaches the latch threshold.
save v(xdut.clkb) v(xdut.outp) v(xdut.outn) v(vdd)
save @n.xdut.xpre.xpin.nsg13_lv_pmos[gm] @n.xdut.xpre.xpip.nsg13_lv_pmos[gm]
* 50 ps steps resolve the pair's turn-on, which lasts one to a few ns.
tran 10p 200n 0 50p

let vhalf = 0.5*v(vdd)[0]
let vout = 0.5*(v(xdut.outp) + v(xdut.outn))
let gmpin = @n.xdut.xpre.xpin.nsg13_lv_pmos[gm]
let gmpip = @n.xdut.xpre.xpip.nsg13_lv_pmos[gm]
let gmpair = gmpin + gmpip
let ttail = -1
let tthr = -1
meas tran ttail when v(xdut.clkb)=$&vhalf fall=1
meas tran tthr when vout=$vthl_value rise=1 td=100n
if (ttail le 0) or (tthr le ttail)
  echo "error: the tail turn-on or the latch threshold crossing was not found"
  quit 1
end

let gmarea = -1
let gmend = -1
let vop = -1
let von = -1
meas tran gmarea integ gmpair from=$&ttail to=$&tthr
meas tran gmend find gmpair at=$&tthr
meas tran vop find v(xdut.outp) at=$&tthr
meas tran von find v(xdut.outn) at=$&tthr
if (gmarea le 0) or (gmend le 0) or (vop lt 0) or (von lt 0)
  echo "error: the pair's transconductance or the output levels at the latch threshold were not found"
  quit 1
end

let tint = gmarea/gmend
let tint_ns = 1e9*tint
let vbias = 0.5*(vop + von)
print tint_ns

* ============================================================================
* Noise at the decision level
* ============================================================================
* Linear grid of step 1/(40 T) to 5/T, sampled at the middle of each step, so
* the sum covers 0 to 5/T and resolves each sinc lobe in 40 points. The first
* point, at half a step, weighs the flicker part as if it were cut off at
* step/e^2 (0.3 to 2 MHz over the corners). The flicker part left out below
* that adds under 1% of the variance a decade at every corner, and under 1% in
* all down to the 50 kHz conversion rate. Slower noise moves all the decisions
* of a conversion alike, as an offset does.
let lobes = 5
let divisions = 40
let points = lobes*divisions
let step = 1/(divisions*tint)
let fstart = 0.5*step
let fstop = fstart + (points - 1)*step
set tint_value = "$&tint"
set step_value = "$&step"
set points_value = "$&points"
alter vbp = $&vbias
alter vbn = $&vbias
save all
noise v(noutp, noutn) vac lin $points_value $&fstart $&fstop
setplot noise1

let f = frequency
let x = pi*f*$tint_value
let window = (sin(x)/x)^2
let density = inoise_spectrum^2
let vn_rms_mv = 1e3*sqrt($step_value*length(f)*mean(density*window))

* ---- White level
* The point nearest 1/(4 T) lies above the flicker corner (about 0.2 MHz) and
* below 200 MHz, where the input-referred density starts to fall.
let white = density[9]
let vn_white_mv = 1e3*sqrt(white/(2*$tint_value))

if (vn_rms_mv gt 0) and (vn_rms_mv lt 100) and (vn_white_mv gt 0)
  print vn_rms_mv
  print vn_white_mv
else
  echo "error: the integrated noise is not a finite positive number"
  quit 1
end
.endc

.end
