* ----------------------------------------------------------------------------
* kabsar_comp.spice: trimmed dynamic comparator
* ----------------------------------------------------------------------------

.include kabsar_preamp.spice
.include kabsar_latch.spice
.include kabsar_trim.spice

.subckt kabsar_comp inp inn clk tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 q vdd vss

* ---- Preamplifier and latch
xpre inp inn clk outp outn clkb sn sp vdd vss kabsar_preamp
xlat outp outn clk q qb sn sp vdd vss kabsar_latch

* ---- Trim banks
* Cap on outp slows the side that wins for a positive input, so trim_p raises the trip point.
xtrp outp tp4 tp3 tp2 tp1 tp0 clkb vdd vss kabsar_trim
xtrn outn tn4 tn3 tn2 tn1 tn0 clkb vdd vss kabsar_trim

.ends kabsar_comp
