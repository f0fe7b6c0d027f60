* ----------------------------------------------------------------------------
* kabsar_preamp.spice: pMOS-input integrating comparator preamplifier
* ----------------------------------------------------------------------------

.subckt kabsar_preamp inp inn clk outp outn clkb sn sp vdd vss

* ---- Clock inverter
* clkb low turns the tail on and the output resets off; it also drives the trim banks'
* bottom-plate resets, so they release at the same instant as the output resets
xpck clkb clk vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnck clkb clk vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- Tail
* Long and narrow, so it works as a resistor of about 40 kOhm in triode. It sets 2.2 uA
* a side at slow and 6.2 uA at fast, where the pair must still be in weak inversion.
xptl ta clkb tb vdd sg13_lv_pmos w=0.50u l=1.30u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---- Tail cut
* sn and sp are the latch's decision nodes, both low through reset and until the latch
* fires, when one of them rises and opens its switch. The pair then stops drawing gate
* current from the top plates for the rest of the evaluation. A latch that never fires
* keeps both switches on until the clock falls. 0.7 um is the widest single finger that
* fits between the common-source strap and the n-well rail in the tail's row. The two
* add about 6 ns to the slow corner's decision.
xpsn cs sn ta vdd sg13_lv_pmos w=0.70u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xpsp tb sp vdd vdd sg13_lv_pmos w=0.70u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* ---- Input pair
* W/L of 240 keeps the inversion coefficient under 0.08 at the fast corner's current.
* L = 0.25 um sits where the kit's threshold is flat in length, so the 2 nm length
* mismatch of each device adds little offset. At 0.13 to 0.15 um it doubled the offset.
* The well goes to vdd, not cs. Tied to cs, the drain junctions couple the step on cs at
* the start of each evaluation into both outputs, which inflated the trim step by 10 to 20%.
* inp drives the outn side, so outp rises faster when inp is above inn.
xpin outn inp cs vdd sg13_lv_pmos w=60u l=0.25u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
xpip outp inn cs vdd sg13_lv_pmos w=60u l=0.25u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* ---- Output reset
* small, as reset has all of the low clock phase to discharge the outputs
xnrp outp clkb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnrn outn clkb vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* ---- Integration capacitors
* 4.9 um square, 37 fF. The pair drain (31 fF), latch input (8 fF), trim banks and wire
* bring each output to about 90 fF, which sets a trim step of 0.6 to 0.8 mV.
xcip outp vss cap_cmim w=4.90u l=4.90u
xcin outn vss cap_cmim w=4.90u l=4.90u

.ends kabsar_preamp
