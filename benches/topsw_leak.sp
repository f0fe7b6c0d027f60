topsw_leak: leakage of the open top-plate switch with 0.49 V across it
* ----------------------------------------------------------------------------
* topsw_leak.sp: open top-plate switch leakage and droop
* ----------------------------------------------------------------------------
* Two open switches, one with its 10 pF top plate 0.49 V above vcm and one
* 0.49 V below, as the P and N plates sit in the first trial of a near
* full-scale input. Each plate is precharged by a bench switch that opens at
* 1 us, and the leakage is taken over 10 us from 2 us.

.include $ROOT/spice/kabsar_topsw.spice

* ---- Supply and mid-level
vdd vdd 0 {vdd}
vcm cmsrc 0 {vcm}
xrcm cmsrc cm 0 rsil w=1u l=13u

* ---- Switches under test, open
ven en 0 0
xhi tophi cm en vdd 0 kabsar_topsw
xlo toplo cm en vdd 0 kabsar_topsw

* ---- Top plates
* The plates return through 0 V sources, whose current is the leakage.
xchi tophi senhi cap_cmim w=81.6u l=81.6u
xclo toplo senlo cap_cmim w=81.6u l=81.6u
vsenhi senhi 0 0
vsenlo senlo 0 0

* ---- Precharge
* The precharge sources stay on, so the open bench switches have no voltage
* across them and add only their junctions.
vpre pre 0 pulse(0 {vdd} 0 1n 1n 1u 1)
vphi phisrc 0 {vcm+0.49}
vplo plosrc 0 {vcm-0.49}
xrphi phisrc phi 0 rsil w=1u l=13u
xrplo plosrc plo 0 rsil w=1u l=13u
xphi phi tophi pre vdd 0 kabsar_tgate nw=0.3u nl=0.13u pw=0.3u pl=0.13u
xplo plo toplo pre vdd 0 kabsar_tgate nw=0.3u nl=0.13u pw=0.3u pl=0.13u

.options reltol=1e-5 vntol=1e-9 abstol=1e-16 chgtol=1e-18

.control
set num_threads=1
save v(tophi) v(toplo) i(vsenhi) i(vsenlo)
tran 2n 12u 0 10n

* ---- Window
let ihi = -1
let ilo = -1
let vhi1 = -1
let vhi2 = -1
let vlo1 = -1
let vlo2 = -1
meas tran ihi avg i(vsenhi) from=2u to=12u
meas tran ilo avg i(vsenlo) from=2u to=12u
meas tran vhi1 find v(tophi) at=2u
meas tran vhi2 find v(tophi) at=12u
meas tran vlo1 find v(toplo) at=2u
meas tran vlo2 find v(toplo) at=12u

* ---- Figures
let lsb = 2*1.0/1024
if vhi1 > 0.9 & vlo1 < 0.1 & vhi1 < 1.1 & vlo1 > -0.1
  let leak_above_na = abs(ihi)*1e9
  let leak_below_na = abs(ilo)*1e9
  let droop_above_lsb = abs(vhi2 - vhi1)/lsb
  let droop_below_lsb = abs(vlo2 - vlo1)/lsb
  let leak_na = max(leak_above_na, leak_below_na)
  let droop_lsb = max(droop_above_lsb, droop_below_lsb)
  print vhi1 vlo1
  print leak_above_na leak_below_na droop_above_lsb droop_below_lsb
  print leak_na droop_lsb
else
  echo "topsw_leak: precharge failed, plates at $&vhi1 and $&vlo1"
endif
.endc

.end
