* ----------------------------------------------------------------------------
* kabsar_refsw.spice: reference and mid-level switches of one bit on both DAC sides
* ----------------------------------------------------------------------------
* plp and pln are the P-side and N-side plates of one bit. With en high, plp
* goes to vref and pln to vss when bit is high, and the other way round when
* it is low. With mid high both plates go to vcm.
*
* Each of the three switch sets is turned on by a gate that also takes the
* drives of the other two sets, so no plate is connected to two of vref, vss
* and vcm at once. Both reference gates take bit itself,
* which leaves no complement skew to cover.
*
* mid must rise only while en is low (the controller raises it with the same
* edge that drops en). Raised while a reference set conducts, the vcm set
* waits for that set to turn off and the reference set waits for the vcm set,
* so the plate would stay where it was.

.subckt kabsar_refsw plp pln bit mid en enb vref vcm vdd vss scale=1

* ---- Up chain: plp to vref, pln to vss
* upb = nand(en, bit, dnb, monb) drives the plp pMOS directly. The wide
* pull-up turns that switch off in one fast edge, and the four-high nMOS
* stack makes its turn-on the slower edge.
xpu1 upb  en   vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpu2 upb  bit  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpu3 upb  dnb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpu4 upb  monb vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnu1 upb  en   nu1 vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnu2 nu1  bit  nu2 vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnu3 nu2  dnb  nu3 vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnu4 nu3  monb vss vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* up closes the down chain
* 2:1 for equal edges into one 1.0 um gate
xpui up   upb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnui up   upb  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- Down chain: plp to vss, pln to vref
* dn = nor(enb, bit, up, mon). The four-high pMOS stack is its slow turn-on
* edge, and the 0.6 um pull-downs turn it off fast.
xpd1 pd1  enb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpd2 pd2  bit  pd1 vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpd3 pd3  up   pd2 vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpd4 dn   mon  pd3 vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnd1 dn   enb  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd2 dn   bit  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd3 dn   up   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd4 dn   mon  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dnb drives the pln pMOS and the plp nMOS's inverter, and closes the up and
* mid chains
* 2:1 for equal edges into one 2.0 um gate
xpdi dnb  dn   vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xndi dnb  dn   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- Mid chain: both plates to vcm
* monb = nand(mid, upb, dnb) drives both vcm pMOS. upb and dnb each lead the
* nMOS switch drive by one inverter, so the three-high pull-down is sized as
* the slow edge and the vcm switches come on after the nMOS switches are off.
* The up chain's four-high stack covers the same lead of dnb.
xpm1 monb mid  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpm2 monb upb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpm3 monb dnb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnm1 monb mid  nm1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm2 nm1  upb  nm2 vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm3 nm2  dnb  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* mon drives both vcm nMOS and closes the down chain
* 2:1 into two 3 um gates
xpmi mon  monb vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnmi mon  monb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- nMOS switch drive on vref
* The pMOS switches see vref - vss of drive at every supply, so the nMOS
* switches get the same from inverters on vref. With drive from vdd the
* balance of the two moved with the supply, and the first trial swung the
* top plate to +1.18 V at slow and -0.08 V at typ. Their inputs are vdd
* logic, so the low side turns each inverter's pMOS fully off.
xpgp gpd  dnb  vref vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xngp gpd  dnb  vss  vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpgn gnu  upb  vref vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xngn gnu  upb  vss  vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- Reference switches
* W/L scales with the plate (by length once the width reaches the kit's
* least, up to 1 um), so every plate settles with about the same tau and the
* top plate steps to its new level without swinging past it. With the MSB's
* switches on every plate, the small plates fell well before the MSB plate
* could hold, and in the first trial of a full-scale input the top plate
* swung 0.36 V below vss. scale = 1 is the 5 pF MSB plate, whose pMOS gives
* about 6 ns of tau at slow against the 40 ns that leaves 12 tau in the half
* cycle, with vref, 80 mV under vdd at slow, as its source. The nMOS is
* 0.85 um at scale = 1, where the two pull about equally through the first
* trial's 1 V step at every corner: wider, the plates that fall drag the MSB
* plate that holds, and narrower, the other way round.
xmpu plp  upb  vref vdd sg13_lv_pmos w={max(2.0u*scale,0.15u)} l={min(0.13u*max(1,0.15u/(2.0u*scale)),1u)} ng=1 as={max(2.0u*scale,0.15u)*0.34u} ad={max(2.0u*scale,0.15u)*0.34u} ps={2*(max(2.0u*scale,0.15u)+0.34u)} pd={2*(max(2.0u*scale,0.15u)+0.34u)}
xmpd plp  gpd  vss  vss sg13_lv_nmos w={max(0.85u*scale,0.15u)} l={min(0.13u*max(1,0.15u/(0.85u*scale)),1u)} ng=1 as={max(0.85u*scale,0.15u)*0.34u} ad={max(0.85u*scale,0.15u)*0.34u} ps={2*(max(0.85u*scale,0.15u)+0.34u)} pd={2*(max(0.85u*scale,0.15u)+0.34u)}
xmnu pln  dnb  vref vdd sg13_lv_pmos w={max(2.0u*scale,0.15u)} l={min(0.13u*max(1,0.15u/(2.0u*scale)),1u)} ng=1 as={max(2.0u*scale,0.15u)*0.34u} ad={max(2.0u*scale,0.15u)*0.34u} ps={2*(max(2.0u*scale,0.15u)+0.34u)} pd={2*(max(2.0u*scale,0.15u)+0.34u)}
xmnd pln  gnu  vss  vss sg13_lv_nmos w={max(0.85u*scale,0.15u)} l={min(0.13u*max(1,0.15u/(0.85u*scale)),1u)} ng=1 as={max(0.85u*scale,0.15u)*0.34u} ad={max(0.85u*scale,0.15u)*0.34u} ps={2*(max(0.85u*scale,0.15u)+0.34u)} pd={2*(max(0.85u*scale,0.15u)+0.34u)}

* ---- Mid-level switches
* Transmission gates, since vcm leaves both devices only about 0.58 V of
* drive at slow. At scale = 1 they give a tau of 23 ns on the MSB plate at
* slow, under the 40 ns that leaves 12 tau in a half cycle. The lengths sit at
* the kit's conductance peak, as in the input switch.
xmcp plp  mon  vcm  vss sg13_lv_nmos w={max(3.0u*scale,0.15u)} l={min(0.3u*max(1,0.15u/(3.0u*scale)),1u)} ng=1 as={max(3.0u*scale,0.15u)*0.34u} ad={max(3.0u*scale,0.15u)*0.34u} ps={2*(max(3.0u*scale,0.15u)+0.34u)} pd={2*(max(3.0u*scale,0.15u)+0.34u)}
xmcq plp  monb vcm  vdd sg13_lv_pmos w={max(6.0u*scale,0.15u)} l={min(0.5u*max(1,0.15u/(6.0u*scale)),1u)} ng=1 as={max(6.0u*scale,0.15u)*0.34u} ad={max(6.0u*scale,0.15u)*0.34u} ps={2*(max(6.0u*scale,0.15u)+0.34u)} pd={2*(max(6.0u*scale,0.15u)+0.34u)}
xmcn pln  mon  vcm  vss sg13_lv_nmos w={max(3.0u*scale,0.15u)} l={min(0.3u*max(1,0.15u/(3.0u*scale)),1u)} ng=1 as={max(3.0u*scale,0.15u)*0.34u} ad={max(3.0u*scale,0.15u)*0.34u} ps={2*(max(3.0u*scale,0.15u)+0.34u)} pd={2*(max(3.0u*scale,0.15u)+0.34u)}
xmco pln  monb vcm  vdd sg13_lv_pmos w={max(6.0u*scale,0.15u)} l={min(0.5u*max(1,0.15u/(6.0u*scale)),1u)} ng=1 as={max(6.0u*scale,0.15u)*0.34u} ad={max(6.0u*scale,0.15u)*0.34u} ps={2*(max(6.0u*scale,0.15u)+0.34u)} pd={2*(max(6.0u*scale,0.15u)+0.34u)}

.ends kabsar_refsw
