* ----------------------------------------------------------------------------
* kabsar_ctlbuf.spice: inverter pair for one control input
* ----------------------------------------------------------------------------
* outb is the first stage, so it also serves as the complement of the control.

.subckt kabsar_ctlbuf in outb out vdd vss drive=1

* ---- First stage
* small, so the logic's driver sees about 2 fF
xp1 outb in vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1 outb in vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Output stage
* drive sets width only; 1 suits a switch gate, 4 the comparator clock
xp2 out outb vdd vdd sg13_lv_pmos w={1.2u*drive} l=0.13u ng=1 as={0.408p*drive} ad={0.408p*drive} ps={2*(1.2u*drive+0.34u)} pd={2*(1.2u*drive+0.34u)}
xn2 out outb vss vss sg13_lv_nmos w={0.6u*drive} l=0.13u ng=1 as={0.204p*drive} ad={0.204p*drive} ps={2*(0.6u*drive+0.34u)} pd={2*(0.6u*drive+0.34u)}

.ends kabsar_ctlbuf
