* ----------------------------------------------------------------------------
* kabsar_refsw.spice: bottom-plate reference switch and its drive
* ----------------------------------------------------------------------------
* Each switch gate is fed back into the gate of the other side, so the pMOS
* to vref can only turn on once the nMOS gate is low, and the nMOS to vss only
* once the pMOS gate is high. That keeps the two from conducting at once when
* bit changes while en is high.

.subckt kabsar_refsw plate bit en vref vdd vss

* ---- Input inverters
xpie enb  en  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnie enb  en  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpib bitb bit vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnib bitb bit vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- pMOS side: pon = nor(enb, bitb, gn)
* three-high pMOS stack at twice the width
xpa1 pa1 enb  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpa2 pa2 bitb pa1 vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpa3 pon gn   pa2 vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna1 pon enb  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna2 pon bitb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xna3 pon gn   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpgp gp  pon  vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xngp gp  pon  vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- nMOS side: nonb = nand(en, bitb, gp)
* three-high nMOS stack at three times the width
xpb1 nonb en   vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb2 nonb bitb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpb3 nonb gp   vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnb1 nonb en   nb1 vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnb2 nb1  bitb nb2 vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xnb3 nb2  gp   vss vss sg13_lv_nmos w=0.90u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xpgn gn  nonb vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xngn gn  nonb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- Plate switches
* One size for every plate, set by the 5 pF MSB plate: about 6 ns of tau at
* slow against the 40 ns that leaves 12 tau in the half cycle. The pMOS has
* vref, 80 mV under vdd at slow, as its source.
xmsp plate gp vref vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn plate gn vss  vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends kabsar_refsw
