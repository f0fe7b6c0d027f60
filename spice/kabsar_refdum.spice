* ----------------------------------------------------------------------------
* kabsar_refdum.spice: reference and mid-level switches of the dummy units
* ----------------------------------------------------------------------------
* During conversion the P-side dummy plate sits at vss and the N-side one at
* vref, and with mid high both sit at vcm. As in kabsar_refsw, mid must rise
* only while en is low.

.subckt kabsar_refdum plp pln mid en enb vref vcm vdd vss

* ---- Reference chain
* on = nor(enb, mon) drives the P nMOS, onb the N pMOS. A dummy unit is
* 9.8 fF, so minimum devices settle it in well under a nanosecond.
xpr1 pr1  enb  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr2 on   mon  pr1 vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1 on   enb  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr2 on   mon  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpri onb  on   vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnri onb  on   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Mid chain
* monb = nand(mid, onb): onb is the last node of the reference chain, so the
* vcm switches wait until both reference switches are off.
xpm1 monb mid  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpm2 monb onb  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm1 monb mid  nm1 vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnm2 nm1  onb  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpmi mon  monb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnmi mon  monb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Switches
* minimum devices, as above
xmpd plp  on   vss  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnu pln  onb  vref vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmcp plp  mon  vcm  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcq plp  monb vcm  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmcn pln  mon  vcm  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmco pln  monb vcm  vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends kabsar_refdum
