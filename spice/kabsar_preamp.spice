* ----------------------------------------------------------------------------
* kabsar_preamp.spice: pMOS-input integrating comparator preamplifier
* ----------------------------------------------------------------------------

.subckt kabsar_preamp inp inn clk outp outn vdd vss

* ---- Clock inverter
* clkb low turns the tail on and the output resets off
xpck clkb clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnck clkb clk vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Tail
* Long and narrow, so it works as a resistor of about 25 kOhm in triode. It sets about
* 2.5 uA a side at slow and 3.4 times that at fast, where the pair must still be in weak
* inversion.
xptl cs clkb vdd vdd sg13_lv_pmos w=0.50u l=1.30u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---- Input pair
* W/L of 300 keeps the inversion coefficient under 0.1 at the fast corner's current.
* The well goes to vdd, not cs. Tied to cs, the drain junctions couple the step on cs at
* the start of each evaluation into both outputs, which inflated the trim step by 10 to 20%.
* inp drives the outn side, so outp rises faster when inp is above inn.
xpin outn inp cs vdd sg13_lv_pmos w=60u l=0.25u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
xpip outp inn cs vdd sg13_lv_pmos w=60u l=0.25u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* ---- Output reset
* small, as reset has all of the low clock phase to discharge 100 fF
xnrp outp clkb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnrn outn clkb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---- Integration capacitors
* 5.45 um square, 45 fF; with the pair drain, latch input and trim banks the node
* holds about 88 fF, which sets a trim step of about 0.6 mV at slow
xcip outp vss cap_cmim w=4.90u l=4.90u
xcin outn vss cap_cmim w=4.90u l=4.90u

* ---- Estimated wire load
* common source across the split input pair, removed once drawn
cwcs cs vss 3f

.ends kabsar_preamp
