topsw_leak: leakage of the open top-plate switch with 0.49 V across it
* ----------------------------------------------------------------------------
* topsw_leak.sp: open top-plate switch leakage, droop and tau
* ----------------------------------------------------------------------------
* Two open switches, one with its 10 pF top plate 0.49 V above vcm and one
* 0.49 V below, as the P and N plates sit in the first trial of a near
* full-scale input. Bench switches precharge the plates until 2 us, and the
* leakage is taken over the 10 us from 3 us. A third switch closes at 3 us on
* a plate 20 mV below vcm, where the pMOS conducts least, and gives its tau.


* ---- Supply and mid-level
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
xrcm cmsrc cm 0 rsil w=1u l=13u

* ---- Switches under test
ven   en   0 0
venon enon 0 pulse(0 {vdd} 3u 1n 1n 1 2)
xhi tophi cm en   vdd 0 kabsar_topsw
xlo toplo cm en   vdd 0 kabsar_topsw
xon topon cm enon vdd 0 kabsar_topsw

* ---- Top plates
* The leaking plates return through 0 V sources, whose current is the leakage.
xchi tophi senhi cap_cmim w=81.6u l=81.6u
xclo toplo senlo cap_cmim w=81.6u l=81.6u
xcon topon 0     cap_cmim w=81.6u l=81.6u
vsenhi senhi 0 0
vsenlo senlo 0 0

* ---- Precharge
* The precharge sources stay on, so the open bench switches have no voltage
* across them and add only their junctions, kept small by minimum devices.
vpre pre 0 pulse(0 {vdd} 0 1n 1n 2u 1)
* The complement comes from a buffer's first stage. Driven from a second ideal
* source, the precharge gates stopped ff runs on a time step too small.
xpreb pre preb prebuf vdd 0 kabsar_ctlbuf
vphi phisrc 0 {vcm+0.49}
vplo plosrc 0 {vcm-0.49}
vpon ponsrc 0 {vcm-0.02}
xrphi phisrc phi 0 rsil w=1u l=13u
xrplo plosrc plo 0 rsil w=1u l=13u
xrpon ponsrc pon 0 rsil w=1u l=13u
xphi phi tophi pre preb vdd 0 kabsar_tgate nw=0.3u nl=0.13u pw=0.3u pl=0.13u
xplo plo toplo pre preb vdd 0 kabsar_tgate nw=0.3u nl=0.13u pw=0.3u pl=0.13u
xpon pon topon pre preb vdd 0 kabsar_tgate

.options reltol=1e-5 vntol=1e-9 abstol=1e-16 chgtol=1e-18

.control
set num_threads=1
save v(tophi) v(toplo) v(topon) i(vsenhi) i(vsenlo)
tran 2n 13u 0 10n

* ---- Leakage window
let ihi = -1
let ilo = -1
let vhi1 = -1
let vhi2 = -1
let vlo1 = -1
let vlo2 = -1
meas tran ihi avg i(vsenhi) from=3u to=13u
meas tran ilo avg i(vsenlo) from=3u to=13u
meas tran vhi1 find v(tophi) at=3u
meas tran vhi2 find v(tophi) at=13u
meas tran vlo1 find v(toplo) at=3u
meas tran vlo2 find v(toplo) at=13u

* ---- Closing tau
let von0 = -1
let ton1 = -1
let ton3 = -1
meas tran von0 find v(topon) at=2.99u
let vt1 = 0.5 - 0.02*exp(-1)
let vt3 = 0.5 - 0.02*exp(-3)
meas tran ton1 when v(topon)=vt1 rise=1 td=3u
meas tran ton3 when v(topon)=vt3 rise=1 td=3u

* ---- Figures
let lsb = 2*1.0/1024
if vhi1 > 0.98 & vhi1 < 1.0 & vlo1 > 0.0 & vlo1 < 0.02 & von0 > 0.475 & von0 < 0.485 & ton1 > 3u & ton3 > ton1
  let leak_above_na = abs(ihi)*1e9
  let leak_below_na = abs(ilo)*1e9
  let droop_above_lsb = abs(vhi2 - vhi1)/lsb
  let droop_below_lsb = abs(vlo2 - vlo1)/lsb
  let leak_na = max(leak_above_na, leak_below_na)
  let droop_lsb = max(droop_above_lsb, droop_below_lsb)
  let tau_us = (ton3 - ton1)/2*1e6
  print leak_above_na leak_below_na droop_above_lsb droop_below_lsb
  print leak_na droop_lsb tau_us
else
  echo "topsw_leak: a measure failed (plates at $&vhi1, $&vlo1, $&von0; crossings $&ton1, $&ton3)"
endif
.endc

.end
