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

## 12. Whole-circuit runs at the time limit of signoff

One adc_dc run took 28.7 of the 30 minutes that signoff allows a run, and on a machine shared
with two other jobs every adc_dc run and most adc_psrr runs were stopped at that limit. A run of
the first 37 us of adc_dc at typ (calibration and one conversion) on a checkout of b0c538e,
with ngspice's own statistics (`rusage all`) and its listing, gave 728 MOS, of which 484 were
in the 22 reference drivers, 1655 Newton iterations per simulated microsecond, so 1.21 million
MOS evaluations per microsecond, and 288 s of CPU. The whole adc_dc run at typ took 27.4
minutes of CPU. Three causes were found. Every DAC unit was its own capacitor, the Gear
integration needed a breakpoint every 0.4 ns through each decision to keep it from damping the
latch (failure 10), and each bottom plate had its own break-before-make driver with two input
inverters.

The fix came in three steps, each run on the same 37 us at typ:

| Step | MOS | Newton / us | M evals / us | CPU s |
|---|---|---|---|---|
| b0c538e (Gear, step guard, one capacitor a unit) | 728 | 1655 | 1.21 | 288 |
| one cap_cmim a bit, trapezoidal, no guard, 10 ns step bound | 728 | 957 | 0.70 | 145 |
| the same with a 100 ns step bound | 728 | 803 | 0.58 | 120 |
| one reference driver a bit for both sides | 446 | 796 | 0.36 | 56 |

Each bit's capacitor has exactly the area and the edge length of its N units (w, l = 2.5 (N ±
sqrt(N^2 - N)) um), so it has their capacitance and, with mismatch, their statistics. The
latch firing times of the trapezoidal run matched those of the 10 ns bound within 3 ps. The
reference driver of one bit now drives the P plate and the N plate at once from one NAND3 and
one NOR3 whose third inputs cross the two chains, which keeps break-before-make with 20 MOS a
bit, and the two dummy plates have one switch each. The full adc_dc run then took 305, 297
and 290 s of CPU at typ, slow and fast, with the same eight codes and trim code as b0c538e at
every corner (signoff sim at each corner on 8a5a443). Power at typ fell from 1.07 to 1.04 uW.

## 13. A latch left balanced by trapezoidal steps without a charge tolerance

With trapezoidal integration and the default charge tolerance, the first decision of the
calibration at fast (a nominal run of adc_dc) held both latch nodes within 0.3 vdd of each
other for the whole 497 ns evaluation, and the SR latch took its value from the clock's
return. That decision has exactly zero input in a run without mismatch, so only the
simulator's own numerical noise can resolve it, and the default tolerance let the steps grow
while the latch sat balanced. With `.options chgtol=1e-16` kept in the shared fixture the same
decision fired 5.88 ns after the comparator clock. Every whole-circuit bench now counts the
decisions whose latch nodes are still within 0.3 vdd of each other 60 ns after the comparator
clock rises (unresolved_decisions), and the rows dc_resolved, psrr_resolved and reset_resolved
hold that count at 0 in every run.

## 14. A supply-rejection row that could not fail

The psrr row converted under the 1 MHz wave at one phase a run taken from ripple_phase_ns, and
no phase put a supply edge inside a decision. At typ the edge of the 495 ns phase landed 3 to
5 ns before the comparator clock, the preamplifier tail conducts 3.5 ns after it and the latch
fires about 10 ns after it (adc_psrr at typ on 8a5a443), so vdd was flat through every decision, and the row measured a held
±15 mV step. The binding runs also had no mismatch, in which the two halves and the two trim
banks match and a ripple cancels. adc_psrr now converts under the wave with the quiet trim
code at phases that the run places after measuring the comparator clock delay and firing time
of its own quiet conversion, with edges of either polarity 5 ns before the comparator clock,
5 ns after it and at the firing time, and the row runs two mismatch samples at every corner.

The planted one-sided supply path in tests/faults/psrr_supply_path.patch, which takes the P
plates' pull-up source from vdd instead of vref, was applied to a copy of 8a5a443 and run with
signoff sim at typ. Both mismatch samples moved by 4 LSB under the wave (row psrr
missed, at most 1 LSB), while the unpatched circuit gave 0 LSB in both samples.

## 15. A noise figure set by the testbench

comp_noise drove the input pair through the 100 Ohm and 10 pF of its source, a pole near
160 MHz, and integrated the output noise on a logarithmic grid to 100 GHz. The review of the
first circuit (Kabsar design review, section 8) found 47% of the variance above 100 MHz, so the
figure (0.168 mV rms at typ) depended on the bench and on where the sweep stopped. The AC input is now applied at the pair's gates, the integration time T runs
from the tail turning on to the latch threshold (taken from a replica nMOS), and the noise is
integrated on a linear grid to 5/T. The bench prints the white-level estimate beside it as a
cross-check, and the two agree within 5% at every corner.

## 16. A decision time taken at trim code 0 alone

comp_speed timed its 1 mV decisions with both trim banks off. A full bank adds about 67 fF to
one preamplifier output and moves the trip point by about 17 mV, so a 1 mV input at code +31
or -31 is only 1 mV from the trip point if the bench first finds it. The bench now bisects the
trip point at codes 0, +31 and -31 to 0.05 mV and times decisions 1 mV either side of each.
In hand runs with signoff sim on the schematic, the full banks took 11.2 ns at typ, 24.5 ns at
slow and 6.4 ns at fast, against 9.3, 19.3 and 5.6 ns at code 0, so tdec_ns is the worst of
the three codes.

## 17. Trim units drawn without their top-plate via

The kit's Magic generator insets the MIM contact area by 0.2 um. Magic's GDS output places the
0.42 um TopVia1 0.36 um inside that area, so the area must be at least 1.14 um wide. The
1.14 x 1.15 um trim unit got a 0.74 um area and no via at all. The kit's KLayout deck found
all 88 unit sites without one (MIM.h, 'TopVia1 must be over MIM'). The units are now generated
with cap_surround 0, so the contact area is the whole MIM, and each gets one via with 0.36 um
of enclosure (MIM.d). The same generator drew the 4.9 um integration capacitor with no
TopMetal1 over its contact. The layout script paints it there and fills it to the bank's
TopMetal1 spine, since a gap narrower than 1.64 um between the two was a notch (TM1.b).

## 18. TopVia1 beside a trim unit

Each bank's dummy units have both plates on the preamplifier output. Their bottom plates reach
TopMetal1 through a TopVia1, whose TopMetal1 pad is 1.64 um wide. The first placement of the
inner dummies' via, between two rows of units, left that pad 0.3 um from two MIMs, and the
rule is 0.6 um (MIM.e). The via now sits below the bottom row, and its TopMetal1 is filled to
the spine and to the bottom row's strip.

## 19. Dummy gates left floating by a rail that stopped short

The dummy devices at both ends of the input pair row take every terminal to vdd. Their gates
reach the n-well rail through a Metal1 tie outside the row. When the rail was shortened to
keep its n+ tap 0.24 um inside the n-well (NW.e), its Metal1 ended 0.07 um short of the ties.
LVS then found 18 pMOS against 16, with two gates on nets of their own, and DRC found the gap
(M1.b). The rail's Metal1 now runs on past the tap to the ties.

## 20. Latch nodes loaded unequally by the gate channel

In the latch's gate channel the track of ln lay beside the track of outp and outn, and the
track of lp beside the pMOS gates. Extracted, ln carried 7.40 fF of wiring and lp 6.24 fF,
with 1.39 fF of it from ln to outp and outn against 0.21 fF from lp. comp_speed put the
trip point at code 0 at +0.93 mV on a part without mismatch (extracted, typ). A schematic
that is balanced by construction has no such term. The channel now has the outp/outn track
at the bottom, then clk, ln, lp and a second clk track, so ln and lp each lie between a clk
track and the other node. Both then carried 8.15 fF, and the trip point at code 0 moved to
-0.13 mV (comp_speed with signoff sim at typ, extracted).

## 21. A layout script that stopped and left the old layout in place

Magic run without the kit's rc file has no device generators, and the script stopped at its
first device with "invalid command name sg13g2::cap_cmim_defaults". Magic still exited 0, and
the layout of the run before was left in build/layout, so the checks after it read a stale
layout. make layout now clears build/layout first, and fails unless the log ends with the
script's own last line and holds no error.

## 22. A leakage deck that started from a ramp

The first leakage deck of the model held five open top-plate switches on precharged plates,
with the tolerances of topsw_leak (abstol 1e-16, chgtol 1e-18), in the same deck as the two
arrays and the control buffer of the injection run. Its operating point failed in every
stepping method, ngspice fell back to a transient operating point, and the run was stopped
after 12 minutes of CPU. With abstol at 1e-16 the leakage deck alone still failed its operating
point and gave currents that moved by up to 2 pA against a run at 1e-15. Injection and leakage
were split into two decks, and the leakage is now read from the drift of the plate voltage
(failure 24), which needs no tight current tolerance.

## 23. Droop that left out the comparator's input gates

At fast, without mismatch, adc_dc converted the inputs at the centres of codes 10 and 153 to 11
and 154, and the model, whose droop came from the open top-plate switch alone, gave 10 and 153.
The preamplifier's input pair, 2 x 60 um by 0.25 um, draws gate current while it integrates:
averaged over firing once a microsecond, 3 to 10 nA into each input at fast and 1.5 to 4.4 nA at
typ, and more into the input that sits farther below vcm, so the two top plates drift apart in
the first trials of a large input. The leakage deck now puts the firing comparator on each
plate beside its open switch. The model then converted code 10 to 11 at fast, as the
transistors do, and code 153 still to 153, so model_diff_lsb stayed at 1 there
(doc/design_review.rst, R5-1).

## 24. A leakage average that moved with the time step

With the comparator firing on the plates, the average of the current through each plate's 0 V
return source moved from 6.9 to 7.6 nA when the maximum step went from 5 ns to 1 ns, because
every evaluation kicks the plate by up to 16 mV through the pair's gate capacitance and the
average follows the spikes. The leakage is now the drift of each plate's voltage between two
instants at the same phase of reset, four clock periods apart, times the plate's capacitance,
where the kick has returned.

## 25. A testbench check that raced the trim registers

The controller's testbench checked the trim code on the rising edge of cal_done. In the RTL
every register of the controller updates in one step, so the check passed. In the routed
netlist that the flow's power run simulates, cal_done and the trim registers are separate
flops, and the check read the trim code of the cycle before, so 64 checks of 32 calibrations
failed. The check now waits 1 ns after the edge.

## 26. Top plates kicked past the rails by a full-scale step between samples

With the chip's multiplexer stepping between channels at opposite ends of the range, tracking
began with every bottom plate still on the last code, so a conversion of -0.98 V after one of
+0.98 V moved the bottom plates by about 1 V while the top-plate switch (tau near 0.4 us) held
the top plates. The review of the release measured -0.35 V and +1.08 V at typ on that
sequence (+1.19 V at ss, 1.08 V, 85 C), where junctions on the comparator's input node begin
to conduct. Cycle 0 of every
conversion now returns the top plates to vcm and parks every bottom plate, the dummy too, on
vcm through a third switch in kabsar_refsw and kabsar_refdum (mid[10:0] from the controller),
so tracking moves each bottom plate by vin - vcm alone. adc_dc converts its eight inputs in an
order that alternates sign and prints top_min_v and top_max_v.

## 27. First trial of a full-scale input swung the top plate below vss

With the park of failure 26 in place, adc_dc at typ still put the P top plate at -0.357 V and
the N top plate at +1.07 V, 5 ns into the first trial of +0.98 V. Every plate had the MSB's
switches, so the small plates fell from the held input to vss well before the MSB plate's
switch could hold its plate at vref. The MSB plate, still floating, followed the top plate
down, and the top plate took the whole 1 V step of the other plates for about 20 ns (a run of
the first 27 us with the plates' nodes saved). Scaling every switch's W/L with its plate
(by length below the kit's least width) brought the swing to -0.17 V. The nMOS was then a
third of the pMOS, and in the large step it pulled harder than the pMOS that holds the MSB
plate. At a fifth of the pMOS the two pulled about equally at typ (-0.083 V and +1.060 V), but
adc_dc at slow still reached +1.18 V, because the nMOS gates swing to vdd, which moves with the
corner, while the pMOS sees vref. Each nMOS switch is now driven from an inverter on vref, whose
vdd-level input turns its pMOS fully off, and the nMOS is 0.85 um at the MSB. A run of the
first 47 us at the three corners with 0.8 um gave 0.011 to 1.057 V, and the full adc_dc with
0.85 um (two samples at every corner, on the tree of the merge 297aca6) -0.038 to 1.062 V. The
-0.357 V of the first trial equals what the review of the release measured, so part of that
figure was this swing and not the kick of failure 26.

## 28. A model bench that read its inputs from the wrong file

The model's testbench takes the transistors' codes with +follow=FILE, so that its top plates
take the same path as theirs. Its first version read that file name into the variable that
still held the input list's name, and the model converted the codes themselves as inputs of
about 1000 V. The residues came out near 993 V. The follow file now has its own variable, and
tests/test_model.py checks the model's residues against a separate charge calculation while it
follows a code with one bit changed.

## 29. Comparator input gates drawing current for the whole half cycle

The preamplifier's tail conducted for the whole 500 ns of each evaluation, and while it did the
input pair's gates drew 3.7 nA from a top plate 0.49 V below vcm at fast, which moves the plate
by 2.1 LSB over the ten trials of a ±0.98 V input (model_char's leakage deck with the extracted
comparator). Two series pMOS in the tail path, gated by the latch's decision nodes sn and sp,
now open the tail as soon as either node rises, so the pair conducts only until the decision.
The same deck then gave 0.32 nA and 0.18 LSB at fast, 0.03 LSB at typ and 0.003 LSB at slow.
The decision time at slow rose from 29.7 to 35.5 ns (comp_speed, extracted), because the two
switches add resistance to the tail.

## 30. Tail switches drawn where the planted long tail lies

The two tail switches were first drawn beside the tail device. The planted fault of the decision
row draws the tail 13 um long, and in the fault's copy it overlapped the switches and broke LVS,
so the fault would have been caught by the wrong check. The switches now sit at ±8.2 um at the
ends of the tail's row, each joined to the tail's contact by a Metal1 bar that follows the
contact's position.

## 31. Tail switches too close to the n-well tap

DRC found the switches' pSD against the nSD of the n-well tap rail (pSD.e, Cnt.g1). The tap is
now split around the two devices, which also bounds their finger width at 0.7 um.

## 32. A trip-point run that ended on a sliver of a time step

comp_speed stopped at typ with "timestep too small" at 45.375 ns, the end of one trip-point
run, and at the crossing sf, 1.08 V, -20 C at 45.625 ns. Its stop time (5 ns plus 1.25 times
the measured delay plus 20 ns) left a last step of 6e-23 s, which ngspice refused long after
the latch had decided. The window is now rounded up to a whole nanosecond, and a rerun of the
sf case from its own deck gave the same trip points and decision time.

## 33. A model whose top plates moved 0.1% too far

The row model_residue compares the model's differential top-plate voltage before each trial
with the transistors', the model following their decisions. Its first runs gave 0.38, 0.35 and
0.52 LSB at typ, slow and fast, always worst in the first trial of +0.98 V, and the difference
grew with the residue: about 1 mV for each volt, a gain error of 0.1%. The model took each top
plate's parasitic capacitance from an AC run at vcm with the comparator never fired, while in
the trials the plates swing about 0.5 V from vcm and the comparator's inputs have just
evaluated. The parasitic now comes from model_gain, a 0.45 V step of every bottom plate of a
side with the comparator firing on the plates (P up, N down). At fast, sample 1, it gave 242 and
208 fF against 217 fF from the AC on both sides, and the same runs then gave 0.060, 0.064 and
0.099 LSB (the posts of adc_dc rerun on the folders of sample 1 at each corner).

## 34. Leakage deck stopped at slow

With the comparator's tail cut, model_leakage stopped at slow mismatch sample 1 with "Timestep
too small" at 5.51 us, at node cm, when its three comparators fired together. The deck now sets
`.options chgtol=1e-16`, as the whole-circuit fixture does (failure 11), and the run finished.

## 35. Trip-point searches that stopped under trapezoidal integration

Moved from Gear with a breakpoint guard to the trapezoidal rule without one, the searches
stopped twice on "timestep too small" during a regeneration from a nearly balanced input:
model_sndr at typ, sample 8, at 22.414 us, and, with xmu at 0.49, comp_drift at slow, sample 4,
at 12.022 us in its deck held at 85 C. With xmu at 0.4 every run of comp_cal, comp_drift and
model_sndr finished, and their figures matched those of Gear within one step of the search.
Dropping the charge tolerance of 1e-16 instead let the comp_drift deck finish with a held
offset of 0.367 mV against 0.523 mV, so it stays. Every search run prints its unresolved
decisions, held at 0 by the rows cal_resolved and drift_resolved.

## 36. Characterisation and search decks that stop on a time step

The CI run of 7870e22 ended SIGNOFF FAIL on two runs that gave no figure, with every other row
met. model_sndr at fast, sample 8, stopped in its leakage deck (Gear, with the charge tolerance
of failure 34) on "timestep too small" at 3.508 us as its three comparators fired, and the held
deck of comp_drift at slow, sample 4, stopped at 12.025 us with xmu at 0.4 (failure 35). Both
stops come in a regeneration of the latch, which since the tail cut also switches the
preamplifier's tail off. Settings that cured one deck stopped another: 1e14 Ohm from every node
to ground (rshunt) cured both, but with it comp_cal at slow, sample 5, stopped, which had passed
without it; xmu at 0.3 passed that one and failed the leakage deck. A deck that stops is
therefore run once more with a fallback line (kabsar/deckrun.py): rshunt=1e14 for the
characterisation decks, and xmu 0.3 with rshunt=1e14 for the searches. The shunt adds under
10 fA to any node. Each bench prints retried_decks, the first log is kept as NAME.stopped.log,
and a second stop fails the run. Both decks of the CI failure finished on their retry, and
tests/test_deckrun.py checks the retry with a stand-in ngspice.

## 37. A mode pin named tri

The plan named the tri-level mode pin tri, which is a net type and so a reserved word of
Verilog and SystemVerilog, and Icarus rejected the controller with a syntax error. The pin is
tri_level in the RTL, the d_cosim wrapper and the datasheet.

## 38. Controller energy rose with the tri-level mode

With the tri-level mode the eleven mid flops, which synthesis had merged into one while they
always held the same value, became eleven, and the tri register was added. The routed
controller took 105 pJ a conversion at the typical Liberty corner against 81 pJ before. The
registers that hold (trim, first decision, cal_done, mode, data, dac and mid) are now clocked
through the kit's integrated clock gates (sg13g2_slgcp_1), which gave 58.7 pJ, with 114 nW of
leakage against 79 nW before (logic_flow on the controller branch).

## 39. Logic leakage at a reduced rate

At 1 kS/s with the clock stopped between conversions, the controller's leakage outweighs its
switching: 114 nW of leakage against 58.7 nW of dynamic power, so the macro stood near 200 nW
against a target of 150 nW. The flow's port buffers and the 4x clock-tree buffers held a third
of the leakage. Without port buffers and with the clock tree built from 1x buffers, the
routed controller took 47.6 pJ a conversion and leaked 83 nW, with the slacks still positive
at slow and fast. Mapping for area in synthesis then gave 45.2 pJ and 82.8 nW (logic_flow with
signoff sim on each configuration). The 58 flops leak 30 nW of the rest, and the kit's library
has one threshold voltage and no flop of lower leakage.

## 40. Whole-circuit runs over the CI aim with the modes

The two modes add nine whole-circuit runs of about 570 and 180 s of CPU, which would have taken
CI near 2,200 s on 8 cores against its aim of 1,800 s. Counted with `rusage` at stops in four
trial cycles, 91% of the Newton iterations fell in the 20 ns after each clock edge and after
each comparator clock, where the switching reference drivers, buffers and latch held the step
at 5 to 10 ps. The cause is XSPICE, which lowers the truncation tolerance of the whole circuit
from 7 to 1 whenever it holds an A device, here the d_cosim controller. Every whole-circuit deck
and the trip-point searches now raise it to 3 (xtrtol):

- On sample 1 of adc_dc, adc_psrr and adc_reset, 27 to 30% fewer Newton iterations, the same
  codes and trim codes, and no firing time moved by more than 0.15 ns (hand runs on 773969d
  against the CI run of 79ea233). The power at fast moved by 0.09%.
- On comp_cal's 60 runs, 27% fewer, the same trim codes, and the offsets within one step of
  the search (0.016 mV).

A tolerance of 4 made calibration decisions at slow fire up to 0.35 ns early, and 7 left one at
fast 6 ns late. The charge tolerance of 1e-16 stays: with the default, one calibration decision
at typ fired 19 ns late and the trim code changed. The print step, the step bound, edges of
0.2 ns on the logic bridges and trapezoidal damping each changed the count by 4% or less.
The 22 input switches also share one enable complement from a buffer in place of an inverter
each, which takes the core from 739 to 699 MOS.

## 41. Whole-circuit run stopped in a regeneration at slow

The CI run of 6941b09 ended SIGNOFF FAIL on one run that gave no figure, with every other row
met and a wall time of 1759 s: adc_tri at slow, sample 1, stopped on "timestep too small" at
171.022 us, 22 ns into the comparator's regeneration in k = 14 of the last conversion. The stop
is repeatable from the run's own deck. It came with the truncation tolerance of 3 (failure 40)
and the shared input-switch complement. Rerun to 172 us with one change each, the deck finished
with a tolerance of 2, with rshunt=1e14, with trapezoidal damping (xmu) of 0.45 or 0.4, and with
a charge tolerance of 5e-17. The fixture now sets xmu=0.4, as the trip-point searches do. In the
short runs of failure 40 that damping cost no Newton iterations and moved no firing time by
more than 0.034 ns.

## 42. topsw_leak stopped at ff crossings with a second precharge source

When the input switches came to share one enable complement, the precharge switches of
topsw_leak took their pMOS gate from a second ideal source, complementary to the first. At the
crossings ff 1.08 V 85 C and ff 1.32 V -20 C, three of ten runs stopped on a time step too small
at that source's branch, near 4 us. The complement now comes from the first stage of a
kabsar_ctlbuf, as it came from the switch's own inverter before, and the five runs at ff 1.08 V
85 C finished.

## 43. Drawn DAC: bits coupled to each other, then bit 9 light

The first drawn array (958ec83: 3.94 um pitch, every column line on Metal3) put 2.4 pF of
Magic's extracted capacitance between bottom plates of different bits: 718 fF from b8 to b9,
406 fF from b7 to b8. The Metal5 plates of different bits stood 0.24 um apart and the lines of
a column ran side by side at 0.6 um over its whole height. Bits that switch apart recharge that
capacitance from the reference: in adc_dc at typ, with that array in both halves (hand run,
two samples), the reference took 1.208 uW against 0.688 uW with estimated wire loads.

Lines alternating between Metal2 and Metal3 at a pitch of 4.2 um cut it to 1.30 pF, but the
largest DNL rose to 0.29 to 0.36 LSB (signoff run of the array's configuration), with bit 9
0.19 units light. Plates alone, extracted without their lines, couple to the top plate within
0.02 units of their share. A line, though, couples to it through the gaps between plates, and
bit 9 has the least line a unit: one line over a column of 32 of its units. A Metal4 strip under
each gap between rows took bit 9 only to 0.14 units light.

The array now lies over a vss plane on Metal4, with a hole around each via pad, so that a line
sees the top plate only there: largest DNL 0.040 to 0.068 LSB, no bit beyond 0.018 units of its
share, 1.14 pF between bits and 2.2 pF from bottom plates to vss. The reference takes 1.116 uW
in the same hand run. A grid under the gaps alone put 0.55 pF less on bit 9 but left the DNL at
0.075 to 0.168 LSB, and the plane's margin was kept, since the power row has 2.6 uW to spare.

## 44. Extracted arrays made every whole-circuit run dearer

Each cap_cmim of the kit is a subcircuit with a 55 mOhm resistor to an internal node, so the
two extracted arrays added 2292 equations (2625 to 4917). On the first 20 us of adc_dc at typ
(hand runs of one deck, two or three at a time) the analysis took 49.6 s against 38.1 s with the
estimated arrays; KLU in place of Sparse saved 13% of that, not enough. make layout now merges
each bottom plate's units in signoff's extracted netlist into one cap_cmim of the same area and
edge (spice/gen_dac.py --merge), which keeps the capacitance, because the kit's model is CJ
times area plus CJSW times edge, and the mismatch, because the kit scales its area draw by
1/sqrt(w l). Every wiring capacitor stays as extracted. signoff simulates it as the project's
own extracted netlist once netgen has matched it with the unit-level schematic (parallel units
merge by area and perimeter). The same 20 us took 42.3 s, and the whole of adc_dc at typ 531 s
against 512 s, with 115,514 Newton iterations against 111,857 (two decks side by side).

## 45. adc_psrr stopped at vref with the extracted arrays

The CI run of aa6ccb5, the first with the extracted arrays in every whole-circuit run, ended
SIGNOFF FAIL on one run that gave no figure: adc_psrr at slow, sample 1, stopped on "timestep
too small" at node vref at 188.503 us, 3 ns after a clock edge in the conversion that follows
the second calibration. Every other row was met. The stop is repeatable from the run's own
deck. It stayed with the arrays' substrate tied straight to ground in place of the extraction's
1 mOhm, and the deck finished with trapezoidal damping (xmu) of 0.45 and with a truncation
tolerance of 2 (13% more Newton iterations). The fixture now sets xmu=0.45. On adc_dc at typ
(two samples, hand run) that kept every code and trim code, the top plates within 0.3 mV and
the slowest firing time within 0.02 ns, and the power moved by 0.5%.
