dac_settle: MSB settling, mid-scale step and tracking of one DAC side
* ----------------------------------------------------------------------------
* dac_settle.sp: MSB settling, mid-scale steps and input tracking
* ----------------------------------------------------------------------------
* Both DAC sides of the core with the comparator in reset, in cycles of 1 us.
* The P side samples a 1.0 V input at 8 us and steps through codes 511, 1023,
* 512, 511 and 1023 from 10 us, one a cycle, while the N side samples 0 V and
* takes the complement codes. The figures are those of the P side. Code 511
* to 1023 switches b9 alone and gives the MSB tau and step, 512 to 511 the
* step across mid-scale. At 15 us, as in cycle 0 of a conversion, the top plate
* goes back to vcm and every bottom plate is parked on vcm, which gives the
* tau of the mid-level switch on the MSB plate. From 16 us the P side tracks a
* 0 V input for the 7 us of cycles 1 to 7, which kicks the top plate about
* 0.5 V below vcm, the worst start for the top-plate switch.


* ---- Supply, reference and mid-level
vdd vdd 0 {vdd}
vref refsrc 0 {vref}
xrref refsrc vref 0 rsil w=1u l=13u
vcm cmsrc 0 {vcm}
xrcm cmsrc vcm 0 rsil w=1u l=13u
cwref vref 0 300f
cwcm  vcm  0 100f

* ---- Inputs
* vref until 15.5 us, then 0 V, through 1 kOhm, and its complement
vin insrc 0 pwl(0 {vref} 15.5u {vref} 15.501u 0)
xrin insrc vin 0 rsil w=0.5u l=71u
cwin vin 0 150f
vinn innsrc 0 pwl(0 0 15.5u 0 15.501u {vref})
xrinn innsrc vinn 0 rsil w=0.5u l=71u
cwinn vinn 0 150f

* ---- Controls from the logic
* 1 ns edges, each through its own inverter pair as in the core
vst st_l 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 15u 0 15.001u {vdd})
vsi si_l 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 16u 0 16.001u {vdd})
vre re_l 0 pwl(0 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)
vb9 b9_l 0 pwl(0 0 11u 0 11.001u {vdd} 13u {vdd} 13.001u 0 14u 0 14.001u {vdd})
vlo lo_l 0 pwl(0 0 9.5u 0 9.501u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})
vmid mid_l 0 pwl(0 0 15u 0 15.001u {vdd} 16u {vdd} 16.001u 0)
xbst st_l st_b st vdd 0 kabsar_ctlbuf drive=1
xbsi si_l si_b si vdd 0 kabsar_ctlbuf drive=2
xbsn si_b sn_b sn vdd 0 kabsar_ctlbuf drive=4
xbre re_l re_b re vdd 0 kabsar_ctlbuf drive=2
xbd9 b9_l bn9 bp9 vdd 0 kabsar_ctlbuf drive=1
xblo lo_l bnlo bplo vdd 0 kabsar_ctlbuf drive=1
xbmid mid_l mnb mn vdd 0 kabsar_ctlbuf drive=1

* ---- P side
xdac top pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 pld 0 kabsar_dac
xtop top vcm st vdd 0 kabsar_topsw
xin9 vin pl9 si sn vdd 0 kabsar_tgate
xin8 vin pl8 si sn vdd 0 kabsar_tgate
xin7 vin pl7 si sn vdd 0 kabsar_tgate
xin6 vin pl6 si sn vdd 0 kabsar_tgate
xin5 vin pl5 si sn vdd 0 kabsar_tgate
xin4 vin pl4 si sn vdd 0 kabsar_tgate
xin3 vin pl3 si sn vdd 0 kabsar_tgate
xin2 vin pl2 si sn vdd 0 kabsar_tgate
xin1 vin pl1 si sn vdd 0 kabsar_tgate
xin0 vin pl0 si sn vdd 0 kabsar_tgate
xind vin pld si sn vdd 0 kabsar_tgate

* ---- N side
xdacn topn pln9 pln8 pln7 pln6 pln5 pln4 pln3 pln2 pln1 pln0 plnd 0 kabsar_dac
xtopn topn vcm st vdd 0 kabsar_topsw
xinn9 vinn pln9 si sn vdd 0 kabsar_tgate
xinn8 vinn pln8 si sn vdd 0 kabsar_tgate
xinn7 vinn pln7 si sn vdd 0 kabsar_tgate
xinn6 vinn pln6 si sn vdd 0 kabsar_tgate
xinn5 vinn pln5 si sn vdd 0 kabsar_tgate
xinn4 vinn pln4 si sn vdd 0 kabsar_tgate
xinn3 vinn pln3 si sn vdd 0 kabsar_tgate
xinn2 vinn pln2 si sn vdd 0 kabsar_tgate
xinn1 vinn pln1 si sn vdd 0 kabsar_tgate
xinn0 vinn pln0 si sn vdd 0 kabsar_tgate
xinnd vinn plnd si sn vdd 0 kabsar_tgate

* ---- Reference and mid-level switches
* scaled with their plates, as in the core
xrs9 pl9 pln9 bp9  mn re re_b vref vcm vdd 0 kabsar_refsw scale=1
xrs8 pl8 pln8 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.5
xrs7 pl7 pln7 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.25
xrs6 pl6 pln6 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.125
xrs5 pl5 pln5 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.0625
xrs4 pl4 pln4 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.03125
xrs3 pl3 pln3 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.015625
xrs2 pl2 pln2 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.0078125
xrs1 pl1 pln1 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.00390625
xrs0 pl0 pln0 bplo mn re re_b vref vcm vdd 0 kabsar_refsw scale=0.00195312
xrsd pld plnd mn re re_b vref vcm vdd 0 kabsar_refdum

* ---- Comparator in reset
* Its inputs are the two top plates, as in the core.
vtz tz 0 0
vck ck 0 0
xcomp topn top ck tz tz tz tz tz tz tz tz tz tz q vdd 0 kabsar_comp

* A tight charge tolerance keeps the step past the 9 plates switching at once
* at 12 us, where the default stops with a timestep too small at fast.
.options chgtol=1e-16

.control
set num_threads=1
save v(top) v(pl9) v(vin) v(insrc) v(vcm)
tran 1n 23u 0 2n

* ---- Mid-scale step and settling
let v0 = -1
let vf = -1
let v500 = -1
meas tran v0 find v(top) at=10.99u
meas tran vf find v(top) at=11.95u
meas tran v500 find v(top) at=11.5u
let vt1 = v0 + (vf - v0)*(1 - exp(-1))
let vt3 = v0 + (vf - v0)*(1 - exp(-3))
let t1 = -1
let t3 = -1
meas tran t1 when v(top)=vt1 rise=1 td=11u
meas tran t3 when v(top)=vt3 rise=1 td=11u

* ---- Step across mid-scale
let v512 = -1
let v511 = -1
meas tran v512 find v(top) at=12.95u
meas tran v511 find v(top) at=13.95u

* ---- Park on vcm
* pl9 falls from vref to vcm
let parkstart = -1
let parkend = -1
let cmend = -1
meas tran parkstart find v(pl9) at=14.99u
meas tran parkend find v(pl9) at=15.99u
meas tran cmend find v(vcm) at=15.99u
let pv1 = cmend + (parkstart - cmend)*exp(-1)
let pv3 = cmend + (parkstart - cmend)*exp(-3)
let p1 = -1
let p3 = -1
meas tran p1 when v(pl9)=pv1 fall=1 td=15u
meas tran p3 when v(pl9)=pv3 fall=1 td=15u

* ---- Tracking
let topmin = 1
let pl9end = -1
let topend = -1
let inend = -1
meas tran topmin min v(top) from=15u to=17u
meas tran pl9end find v(pl9) at=22.99u
meas tran topend find v(top) at=22.99u
meas tran inend find v(insrc) at=22.99u

* ---- Figures
* The settling error is in LSB of the differential input, so an error of one
* top plate counts twice, as both sides move. A top plate left off vcm after
* tracking shifts the input by its own error, since the other side's plate is
* kicked up and settles fast.
let lsb = 2*1.0/1024
if v0 > -0.1 & v0 < 0.1 & vf > 0.4 & vf < 0.6 & t1 > 11u & t3 > t1 & p1 > 15u & p3 > p1 & pl9end > -0.5 & topend > 0
  let msb_tau_ns = (t3 - t1)/2*1e9
  let mid_step_mv = (vf - v0)*1e3
  let settle_err_lsb = 2*abs(v500 - vf)/lsb
  let track_err_lsb = abs(pl9end - inend)/lsb
  let top_err_lsb = abs(topend - 0.5)/lsb
  let mid_code_step_lsb = (v512 - v511)/((vf - v0)/512)
  let top_kick_mv = topmin*1e3
  let park_tau_ns = (p3 - p1)/2*1e9
  let park_err_mv = (parkend - cmend)*1e3
  print msb_tau_ns mid_step_mv settle_err_lsb mid_code_step_lsb
  print park_tau_ns park_err_mv top_kick_mv track_err_lsb top_err_lsb
else
  echo "dac_settle: a measure failed (v0 $&v0, vf $&vf, t1 $&t1, t3 $&t3, p1 $&p1, p3 $&p3)"
endif
.endc

.end
