* ----------------------------------------------------------------------------
* kabsar_topsw.spice: pMOS top-plate switch to vcm
* ----------------------------------------------------------------------------
* a is the top plate and b is vcm. The switch is a pMOS alone. An lv nMOS with
* its gate at vss leaks about 3 nA with 0.49 V across it at fast (85 C) when
* the top plate sits below vcm, whatever its length, while a pMOS of the same
* conductance at vcm leaks about a thousand times less. The pMOS well stays on
* vdd, so no junction on the top plate can forward-bias for an input between
* the rails.

.subckt kabsar_topsw a b en vdd vss

* ---- Switch
* 16 um in four fingers for about 42 uS at vcm on the slow corner (tau near
* 0.25 us on 10 pF). The drain strips, the smaller side, are on the top plate.
xmp a enb b vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---- Enable inverter
xmi enb en vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmj enb en vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends kabsar_topsw
