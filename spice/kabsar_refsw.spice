* ----------------------------------------------------------------------------
* kabsar_refsw.spice: reference switches of one bit on both DAC sides
* ----------------------------------------------------------------------------
* plp and pln are the P-side and N-side plates of one bit. With en high, plp
* goes to vref and pln to vss when bit is high, and the other way round when
* it is low.
*
* Each switch pair is turned on by a NAND3 or NOR3 whose third input is the
* last gate of the other pair's chain, so neither plate's pMOS and nMOS
* conduct at once when bit changes while en is high. Both gates take bit
* itself, which leaves no complement skew to cover.

.subckt kabsar_refsw plp pln bit en enb vref vdd vss

* ---- Up chain: plp to vref, pln to vss
* upb = nand(en, bit, dnb) drives the plp pMOS directly. The wide pull-up
* turns that switch off in one fast edge, and the three-high nMOS stack at
* three times the width makes its turn-on the slower edge.
xpu1 upb  en   vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpu2 upb  bit  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpu3 upb  dnb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnu1 upb  en   nu1 vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnu2 nu1  bit  nu2 vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnu3 nu2  dnb  vss vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* up drives the pln nMOS and closes the down chain
* 2:1 for equal edges into one 1.0 um gate
xpui up   upb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnui up   upb  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- Down chain: plp to vss, pln to vref
* dn = nor(enb, bit, up) drives the plp nMOS directly. The three-high pMOS
* stack at twice the width is its slow turn-on edge, and the 0.6 um pull-downs
* turn the switch off fast.
xpd1 pd1  enb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpd2 pd2  bit  pd1 vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpd3 dn   up   pd2 vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnd1 dn   enb  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd2 dn   bit  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnd3 dn   up   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dnb drives the pln pMOS and closes the up chain
* 2:1 for equal edges into one 2.0 um gate
xpdi dnb  dn   vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xndi dnb  dn   vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- Plate switches
* One size for every plate, set by the 5 pF MSB plate: about 6 ns of tau at
* slow against the 40 ns that leaves 12 tau in the half cycle. The pMOS has
* vref, 80 mV under vdd at slow, as its source.
xmpu plp  upb  vref vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd plp  dn   vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnu pln  dnb  vref vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd pln  up   vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends kabsar_refsw
