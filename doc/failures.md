# Kabsar design failures

Each failure met while building Kabsar is kept here with its cause and its fix.

## 1. Controller outputs wider than 32 bits in d_cosim

The first wrapper had one 37-bit output port. In a 40-bit counter test through ngspice's
Icarus interface the upper bits came out wrong, because the interface handles at most 32 bits
a port. The wrapper now has two output ports (24 control bits and 13 status bits), which
ngspice still sees as one output vector of 37 nodes.

## 2. Controller testbench expected codes without the residual offset

The self-checking testbench at first compared each conversion with the ideal code of its input
and ignored the offset left after calibration. Beyond the trim range (±30 mV of raw offset)
that offset is large, and 80 checks failed although the logic was right. The expected code now
includes the residual offset that the trim search leaves.

## 3. A missing controller image passes silently

When build/rtl/kabsar_ctrl_cosim.vvp is missing, d_cosim prints "Unable to open input file"
and ngspice still exits 0 (and hangs where the deck calls quit). Every deck that runs the
controller therefore prints a figure that only a running controller can produce, such as the
time at which cal_done rises, so a missing image fails the run.

## 4. A long nMOS top-plate switch leaks more, not less

The plan made the top-plate switch long and narrow to cut its leakage. In this PDK an lv nMOS
with its gate at vss and 0.49 V across it at the fast corner leaks 1.6 to 3 nA (0.3 um wide)
for L = 0.5 to 4 um, and 0.23 nA at minimum length, because of the reverse short-channel
effect. The switch is now a pMOS (12 um, L = 0.3 um) with a stack of two minimum-length nMOS in
series, which leaks 0.08 nA.

## 5. A pMOS-only top-plate switch did not recover after tracking

When tracking starts, the bottom plates jump to the input and kick the top plate far below
vcm. A pMOS alone, with 0.5 V of source-gate voltage, carries under 1 uA there at slow, and the
plate was still 5.8 LSB off after the 7 us of tracking (dac_settle at slow). The series nMOS
stack of failure 4 gives about 30 uA into a plate at vss and fixes it.

## 6. Well leakage of the top-plate pMOS at fast

With the plate near vss at the fast corner, the pMOS leaks about 16 pA per micrometre to its
well along the gate edge, and a 16 um device leaked 0.26 nA. The width was cut to 12 um, which
leaves tau at 0.36 us at slow against the 0.5 us target.

## 7. Timestep too small in dac_settle at fast

ngspice stopped at 12.0007 us at the fast corner when nine plates switched at once. The deck
sets `.options chgtol=1e-16`, which lets it pass. reltol = 1e-4 also passed, but ran too slowly.

## 8. A subcircuit parameter named ln

kabsar_tgate first had a parameter ln, which clashes with ngspice's ln() function and breaks
the netlist. The parameters are now nw, nl, pw and pl.

## 9. Supply ripple with mismatch moves the mid-scale code by 2 LSB at fast

The row psrr_mismatch (adc_psrr with mismatch samples 1 to 6 at fast, ripple phases 495 and
995 ns) gave 0 or 1 LSB in eleven runs and 2 LSB in sample 2 at 995 ns: the quiet conversion
gave 511, the conversion under the wave with the quiet trim code 512, and after the calibration
under the wave, which ended at trim code 1 instead of 2, both conversions gave 513. What was
found so far, with the internal nodes saved in a rerun of that sample:

- At the first decision the top plates held 0.861 mV (quiet) and 0.870 mV (under the wave), and
  the decisions differed, so this part's own mid-scale transition lies within 10 uV of the
  bench's input. Its residual offset of about 0.44 LSB moves the transition by that much from
  the ideal one, against which the bench places the input half an LSB away.
- The comparator alone, with its trim code held and edges of 30 mV on vdd 5 ns before each
  evaluation, moved its trip point by 0.03 mV or less in the first five mismatch samples at fast
  (a hand run of the comp_drift deck with a pulse on vdd).
- Why the calibration under the wave ends one step lower is not found yet.

Cause and fix: most likely the comparator stall of failure 10, under which the outcome of a
decision of a few millivolts at the preamplifier outputs follows the time steps rather than the
input; the old sample 2 was not rerun with its nodes saved to show it. With the step guard of
failure 10 and the charge tolerance of failure 11 in the shared fixture, the twelve runs of
psrr_mismatch gave 0 LSB in the signoff run of .ci/run on a clean clone of b786b2d. The
mismatch samples are not the same parts as before, since the trim banks' new devices change the
order of the random draws.

## 10. A second calibration after a reset ended one trim code away from the first

The row cal_after_reset (adc_reset, three mismatch samples at every corner) gave a change of 1
at typ sample 3: the first calibration ended at trim code -2 and the one after the reset at
k = 12 at -1, although the top plates were back within 0.1 uV of vcm.

Attempt 1. With the internal nodes of that run saved, the decisions of the two searches
matched at the preamplifier outputs except the one that tries code 2, where the latch went
opposite ways on an equal preamplifier output. This attempt took the trim banks' one real
memory for the cause: an off unit's bottom plate floated and kept the charge it held when its bit turned off, which for the
reset in mid-conversion was during a decision. Each bottom plate now has a minimum-size nMOS
to vss, driven by the preamplifier's clkb, so every plate is grounded in each reset phase and
the off units start each decision from 0 V. The trim step at typ moved from 0.72 to 0.70 mV
(comp_cal, schematic). adc_reset at typ then gave a change of 0 in all three samples, but at
fast sample 2 the calibrations ended at 0 and 1, so the plates were not the cause; their
resets stay, as they remove the memory.

Attempt 2. With the comparator nodes saved in a rerun of fast sample 2, the decision that
differed (the fifth of the search) left both latch nodes near mid-rail (0.66 and 0.65 V) for
the whole 500 ns evaluation, and the SR latch took its value from the clock's return. The same
stall showed in both calibrations of fast sample 1, at preamplifier outputs 3 mV apart. The
whole-circuit decks let ngspice lengthen its steps to several hundred picoseconds while the
latch nodes were still balanced, and Gear then damps the regeneration; with the steps held to
10 ps around that decision the latch resolved within 1 ns, as it did in the first
calibration. comp_cal already held its steps for this reason, but the whole-circuit decks did
not. The shared fixture of adc_dc, adc_psrr and adc_reset now has breakpoints every 0.4 ns from
6 to 30 ns after each microsecond. In hand reruns of fast sample 2 and of the same sample at
slow, every decision of both calibrations resolved within 6.3 ns (fast) and 23 ns (slow), and
the two calibrations made the same decisions; a run takes about twice as long. In the signoff
run of .ci/run on a clean clone of d43b38c, and again in that of b786b2d, cal_after_reset
gave 0 in all nine runs.

## 11. Time step too small in the whole-circuit decks at fast

After the step guard of failure 10, three adc_psrr runs at fast (the nominal run at 995 ns,
and mismatch samples 2 and 3 at 495 ns) stopped with "Timestep too small" 3 ns after a rising
clock edge, when the bottom plates switch, at node vref. The shared fixture now sets
`.options chgtol=1e-16`, as dac_settle does (failure 7); a hand rerun of the nominal run at
995 ns then finished and gave a code shift of 0 LSB, and in the signoff run of .ci/run on a
clean clone of b786b2d all runs of adc_dc, adc_psrr and adc_reset finished.
