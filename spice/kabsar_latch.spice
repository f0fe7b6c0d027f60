* ----------------------------------------------------------------------------
* kabsar_latch.spice: StrongARM latch with SR hold latch
* ----------------------------------------------------------------------------
* The preamplifier outputs start at vss, so the input pair stays off until they
* rise past its threshold. The latch therefore fires on its own once the preamp
* has integrated, and needs no delayed clock.

.subckt kabsar_latch inp inn clk q qb sn sp vdd vss

* ---- Tail
* sized so the tail never limits regeneration at slow
xntl tl clk vss vss sg13_lv_nmos w=2.00u l=0.13u ng=2 as=0.680p ad=0.380p ps=5.36u pd=2.76u

* ---- Input pair
* 1.6 um2 each, 4.4 mV sigma for the pair. The preamp gain at firing is only about 5 at
* fast, so this sets most of the comparator offset there.
xnip dn inp tl vss sg13_lv_nmos w=4.00u l=0.40u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xnin dp inn tl vss sg13_lv_nmos w=4.00u l=0.40u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u

* ---- Cross-coupled pair
* ln falls when inp wins, lp when inn wins
xncn ln lp dn vss sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xncp lp ln dp vss sg13_lv_nmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpcn ln lp vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpcp lp ln vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ---- Precharge
* all four internal nodes, to avoid a memory of the last decision
xprn ln clk vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xprp lp clk vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdn dn clk vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdp dp clk vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---- Output inverters
* Both see the same load in reset whatever the last decision was, so the SR
* latch's state puts no offset on the next one. sn and sp also drive the
* preamplifier's tail cut.
xpon sn ln vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnon sn ln vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpop sp lp vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnop sp lp vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- SR latch
* NOR pair; sn and sp are both low in reset, so the last decision is held
xpq1 uq sp  vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpq2 q  qb  uq  vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnq1 q  sp  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnq2 q  qb  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpb1 ub sn  vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpb2 qb q   ub  vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnb1 qb sn  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb2 qb q   vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kabsar_latch
