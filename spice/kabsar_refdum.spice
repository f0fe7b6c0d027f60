* ----------------------------------------------------------------------------
* kabsar_refdum.spice: reference switches of the dummy units
* ----------------------------------------------------------------------------
* During conversion the P-side dummy plate sits at vss and the N-side one at
* vref, so each needs one switch and no logic.

.subckt kabsar_refdum plp pln en enb vref vdd vss

* ---- Switches
* A dummy unit is 9.8 fF, so the smallest inverter devices settle it in well
* under a nanosecond and load re and re_b least.
xmpd plp en  vss  vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnu pln enb vref vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends kabsar_refdum
