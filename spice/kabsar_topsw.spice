* ----------------------------------------------------------------------------
* kabsar_topsw.spice: top-plate switch to vcm
* ----------------------------------------------------------------------------
* a is the top plate and b is vcm. The pMOS carries the switch near vcm. The
* nMOS stack only pulls a plate up that tracking has kicked far below vcm,
* where the pMOS saturates at under 1 uA on the slow corner.

.subckt kabsar_topsw a b en vdd vss

* ---- pMOS
* 12 um in four fingers for about 32 uS at vcm on the slow corner, tau near
* 0.4 us on the 11 pF of a wcs array. Its open leakage is mostly the gate-edge
* junction to the well, about 16 pA a micrometre at fast with the plate near
* vss, so the width is the least that keeps tau under 0.5 us. L = 0.3 um sits
* at the kit's peak of conductance per width. The drain strips, the smaller
* side, are on the top plate.
xmp a enb b vdd sg13_lv_pmos w=12u l=0.3u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* ---- nMOS stack
* An lv nMOS with its gate at vss leaks about 3 nA at fast with the plate
* 0.49 V below vcm at any length from 0.5 um up. Minimum length has the
* highest threshold, and two in series leak 0.08 nA while still giving 30 uA
* to a plate at vss on the slow corner.
xmn1 a  en nm vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 nm en b  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Enable inverter
xmi enb en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmj enb en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends kabsar_topsw
