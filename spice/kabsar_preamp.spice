* ----------------------------------------------------------------------------
* kabsar_preamp.spice: pMOS-input integrating comparator preamplifier
* ----------------------------------------------------------------------------

.subckt kabsar_preamp inp inn clk outp outn vdd vss

* ---- Clock inverter
* clkb low turns the tail on and the output resets off
xpck clkb clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnck clkb clk vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Tail
* Long and narrow, so it works as a resistor of about 20 kOhm in triode. It sets about
* 3 uA a side at slow and three times that at fast, where the pair must still be in weak
* inversion.
xptl cs clkb vdd vdd sg13_lv_pmos w=0.50u l=0.90u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---- Input pair
* W/L of 230 keeps the inversion coefficient under 0.1 at the fast corner's current.
* Its own well is tied to cs, which gives back about 30 mV of headroom at 1.08 V.
* inp drives the outn side, so outp rises faster when inp is above inn.
xpin outn inp cs cs sg13_lv_pmos w=30u l=0.13u ng=6 as=7.20p ad=5.70p ps=42.9u pd=32.3u
xpip outp inn cs cs sg13_lv_pmos w=30u l=0.13u ng=6 as=7.20p ad=5.70p ps=42.9u pd=32.3u

* ---- Output reset
* small, as reset has all of the low clock phase to discharge 100 fF
xnrp outp clkb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnrn outn clkb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---- Integration capacitors
* 7.07 um square, 76 fF; with the pair drain and latch input the node holds about 100 fF
xcip outp vss cap_cmim w=7.07u l=7.07u
xcin outn vss cap_cmim w=7.07u l=7.07u

* ---- Estimated wire load
* common source across the split input pair, removed once drawn
cwcs cs vss 3f

.ends kabsar_preamp
