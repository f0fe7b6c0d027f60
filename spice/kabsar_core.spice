* ----------------------------------------------------------------------------
* kabsar_core.spice: analog top of the SAR ADC
* ----------------------------------------------------------------------------

.include kabsar_ctlbuf.spice
.include kabsar_tgate.spice
.include kabsar_topsw.spice
.include kabsar_refsw.spice
.include kabsar_refdum.spice
.include kabsar_dac.spice
.include kabsar_comp.spice

.subckt kabsar_core vinp vinn vref vcm samp_top samp_in ref_en dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_clk trim_p4 trim_p3 trim_p2 trim_p1 trim_p0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+ mid10 mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0 q vdd vss

* ---- Control inputs
* Each control from the logic enters through its own inverter pair on the analog vdd.
xbst samp_top st_b st  vdd vss kabsar_ctlbuf drive=1
xbsi samp_in  si_b si  vdd vss kabsar_ctlbuf drive=2
* One complement drives the pMOS of all 22 input switches (about 0.4 pF of
* gate), one stage behind si as a local inverter would be.
xbsn si_b     sn_b sn  vdd vss kabsar_ctlbuf drive=4
xbre ref_en   re_b re  vdd vss kabsar_ctlbuf drive=2
xbcc comp_clk cc_b cc  vdd vss kabsar_ctlbuf drive=4
xbd9 dac9 bn9 bp9 vdd vss kabsar_ctlbuf drive=1
xbd8 dac8 bn8 bp8 vdd vss kabsar_ctlbuf drive=1
xbd7 dac7 bn7 bp7 vdd vss kabsar_ctlbuf drive=1
xbd6 dac6 bn6 bp6 vdd vss kabsar_ctlbuf drive=1
xbd5 dac5 bn5 bp5 vdd vss kabsar_ctlbuf drive=1
xbd4 dac4 bn4 bp4 vdd vss kabsar_ctlbuf drive=1
xbd3 dac3 bn3 bp3 vdd vss kabsar_ctlbuf drive=1
xbd2 dac2 bn2 bp2 vdd vss kabsar_ctlbuf drive=1
xbd1 dac1 bn1 bp1 vdd vss kabsar_ctlbuf drive=1
xbd0 dac0 bn0 bp0 vdd vss kabsar_ctlbuf drive=1
xbtp4 trim_p4 tp4_b tp4 vdd vss kabsar_ctlbuf drive=1
xbtp3 trim_p3 tp3_b tp3 vdd vss kabsar_ctlbuf drive=1
xbtp2 trim_p2 tp2_b tp2 vdd vss kabsar_ctlbuf drive=1
xbtp1 trim_p1 tp1_b tp1 vdd vss kabsar_ctlbuf drive=1
xbtp0 trim_p0 tp0_b tp0 vdd vss kabsar_ctlbuf drive=1
xbtn4 trim_n4 tn4_b tn4 vdd vss kabsar_ctlbuf drive=1
xbtn3 trim_n3 tn3_b tn3 vdd vss kabsar_ctlbuf drive=1
xbtn2 trim_n2 tn2_b tn2 vdd vss kabsar_ctlbuf drive=1
xbtn1 trim_n1 tn1_b tn1 vdd vss kabsar_ctlbuf drive=1
xbtn0 trim_n0 tn0_b tn0 vdd vss kabsar_ctlbuf drive=1
xbm10 mid10 mb10 mn10 vdd vss kabsar_ctlbuf drive=1
xbm9 mid9 mb9 mn9 vdd vss kabsar_ctlbuf drive=1
xbm8 mid8 mb8 mn8 vdd vss kabsar_ctlbuf drive=1
xbm7 mid7 mb7 mn7 vdd vss kabsar_ctlbuf drive=1
xbm6 mid6 mb6 mn6 vdd vss kabsar_ctlbuf drive=1
xbm5 mid5 mb5 mn5 vdd vss kabsar_ctlbuf drive=1
xbm4 mid4 mb4 mn4 vdd vss kabsar_ctlbuf drive=1
xbm3 mid3 mb3 mn3 vdd vss kabsar_ctlbuf drive=1
xbm2 mid2 mb2 mn2 vdd vss kabsar_ctlbuf drive=1
xbm1 mid1 mb1 mn1 vdd vss kabsar_ctlbuf drive=1
xbm0 mid0 mb0 mn0 vdd vss kabsar_ctlbuf drive=1

* ---- P side
xdacp topp plp9 plp8 plp7 plp6 plp5 plp4 plp3 plp2 plp1 plp0 plpd vss kabsar_dac
xtopp topp vcm st vdd vss kabsar_topsw
xinp9 vinp plp9 si sn vdd vss kabsar_tgate
xinp8 vinp plp8 si sn vdd vss kabsar_tgate
xinp7 vinp plp7 si sn vdd vss kabsar_tgate
xinp6 vinp plp6 si sn vdd vss kabsar_tgate
xinp5 vinp plp5 si sn vdd vss kabsar_tgate
xinp4 vinp plp4 si sn vdd vss kabsar_tgate
xinp3 vinp plp3 si sn vdd vss kabsar_tgate
xinp2 vinp plp2 si sn vdd vss kabsar_tgate
xinp1 vinp plp1 si sn vdd vss kabsar_tgate
xinp0 vinp plp0 si sn vdd vss kabsar_tgate
xinpd vinp plpd si sn vdd vss kabsar_tgate

* ---- N side
xdacn topn pln9 pln8 pln7 pln6 pln5 pln4 pln3 pln2 pln1 pln0 plnd vss kabsar_dac
xtopn topn vcm st vdd vss kabsar_topsw
xinn9 vinn pln9 si sn vdd vss kabsar_tgate
xinn8 vinn pln8 si sn vdd vss kabsar_tgate
xinn7 vinn pln7 si sn vdd vss kabsar_tgate
xinn6 vinn pln6 si sn vdd vss kabsar_tgate
xinn5 vinn pln5 si sn vdd vss kabsar_tgate
xinn4 vinn pln4 si sn vdd vss kabsar_tgate
xinn3 vinn pln3 si sn vdd vss kabsar_tgate
xinn2 vinn pln2 si sn vdd vss kabsar_tgate
xinn1 vinn pln1 si sn vdd vss kabsar_tgate
xinn0 vinn pln0 si sn vdd vss kabsar_tgate
xinnd vinn plnd si sn vdd vss kabsar_tgate

* ---- Reference and mid-level switches
* Each bit drives its plates on both sides, P to vref and N to vss when set,
* or both to vcm while its mid is high. mid10 parks the dummy plates. Each
* bit's switches scale with its plate.
xrs9 plp9 pln9 bp9 mn9 re re_b vref vcm vdd vss kabsar_refsw scale=1
xrs8 plp8 pln8 bp8 mn8 re re_b vref vcm vdd vss kabsar_refsw scale=0.5
xrs7 plp7 pln7 bp7 mn7 re re_b vref vcm vdd vss kabsar_refsw scale=0.25
xrs6 plp6 pln6 bp6 mn6 re re_b vref vcm vdd vss kabsar_refsw scale=0.125
xrs5 plp5 pln5 bp5 mn5 re re_b vref vcm vdd vss kabsar_refsw scale=0.0625
xrs4 plp4 pln4 bp4 mn4 re re_b vref vcm vdd vss kabsar_refsw scale=0.03125
xrs3 plp3 pln3 bp3 mn3 re re_b vref vcm vdd vss kabsar_refsw scale=0.015625
xrs2 plp2 pln2 bp2 mn2 re re_b vref vcm vdd vss kabsar_refsw scale=0.0078125
xrs1 plp1 pln1 bp1 mn1 re re_b vref vcm vdd vss kabsar_refsw scale=0.00390625
xrs0 plp0 pln0 bp0 mn0 re re_b vref vcm vdd vss kabsar_refsw scale=0.00195312
xrsd plpd plnd mn10 re re_b vref vcm vdd vss kabsar_refdum

* ---- Comparator
* inp takes the N top plate, so q high means the input lies above the trial level
xcomp topn topp cc tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q vdd vss kabsar_comp

* ---- Estimated wire loads
* removed once the core is drawn
cwinp vinp vss 150f
cwinn vinn vss 150f
cwref vref vss 300f
cwcm  vcm  vss 100f

.ends kabsar_core
