* ----------------------------------------------------------------------------
* kabsar_trim.spice: 5-bit bank of switched trim capacitors
* ----------------------------------------------------------------------------

.subckt kabsar_trim node t4 t3 t2 t1 t0 rst vdd vss

* ---- Units
* 1.14 x 1.15 um, 2.15 fF, the smallest cap_cmim the area rule allows

* bit 4
xc4_00 node b4 cap_cmim w=1.14u l=1.15u
xc4_01 node b4 cap_cmim w=1.14u l=1.15u
xc4_02 node b4 cap_cmim w=1.14u l=1.15u
xc4_03 node b4 cap_cmim w=1.14u l=1.15u
xc4_04 node b4 cap_cmim w=1.14u l=1.15u
xc4_05 node b4 cap_cmim w=1.14u l=1.15u
xc4_06 node b4 cap_cmim w=1.14u l=1.15u
xc4_07 node b4 cap_cmim w=1.14u l=1.15u
xc4_08 node b4 cap_cmim w=1.14u l=1.15u
xc4_09 node b4 cap_cmim w=1.14u l=1.15u
xc4_10 node b4 cap_cmim w=1.14u l=1.15u
xc4_11 node b4 cap_cmim w=1.14u l=1.15u
xc4_12 node b4 cap_cmim w=1.14u l=1.15u
xc4_13 node b4 cap_cmim w=1.14u l=1.15u
xc4_14 node b4 cap_cmim w=1.14u l=1.15u
xc4_15 node b4 cap_cmim w=1.14u l=1.15u

* bit 3
xc3_00 node b3 cap_cmim w=1.14u l=1.15u
xc3_01 node b3 cap_cmim w=1.14u l=1.15u
xc3_02 node b3 cap_cmim w=1.14u l=1.15u
xc3_03 node b3 cap_cmim w=1.14u l=1.15u
xc3_04 node b3 cap_cmim w=1.14u l=1.15u
xc3_05 node b3 cap_cmim w=1.14u l=1.15u
xc3_06 node b3 cap_cmim w=1.14u l=1.15u
xc3_07 node b3 cap_cmim w=1.14u l=1.15u

* bit 2
xc2_00 node b2 cap_cmim w=1.14u l=1.15u
xc2_01 node b2 cap_cmim w=1.14u l=1.15u
xc2_02 node b2 cap_cmim w=1.14u l=1.15u
xc2_03 node b2 cap_cmim w=1.14u l=1.15u

* bit 1
xc1_00 node b1 cap_cmim w=1.14u l=1.15u
xc1_01 node b1 cap_cmim w=1.14u l=1.15u

* bit 0
xc0_00 node b0 cap_cmim w=1.14u l=1.15u

* ---- Switches
* 0.15 um of width a unit, so the off-state junction tracks the bit weight
xns4 b4 t4 vss vss sg13_lv_nmos w=2.40u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xns3 b3 t3 vss vss sg13_lv_nmos w=1.20u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xns2 b2 t2 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xns1 b1 t1 vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns0 b0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- Bottom-plate resets
* rst is high while the comparator resets. An off unit's bottom plate floats, and without
* these it kept whatever charge it held when its bit turned off, which could be mid-decision,
* so its loading on node depended on the search before it. Grounding every plate in each
* reset phase lets the off units start each decision from 0 V. Minimum width: the plates are tiny, reset has
* all of the low clock phase, and each adds only about 0.05 fF of junction to its plate.
xnr4 b4 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnr3 b3 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnr2 b2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnr1 b1 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnr0 b0 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends kabsar_trim
