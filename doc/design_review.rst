.. ----------------------------------------------------------------------------
.. design_review.rst: findings of the design reviews and their state
.. ----------------------------------------------------------------------------

Kabsar design review
====================

The plan was read against the specification before design work began, and the findings below
were fixed in the plan. A second reading of the plan gave the cases R2-1 to R2-4, and a
reading of the first circuit (b0c538e) with short runs gave R3-1 to R3-5, and a reading of the
extracted comparator (its wiring capacitance summed by node and side) gave R4-1 and R4-2, and a
comparison of the real-number model with the whole circuit and a reading of the routed
controller gave R5-1 to R5-3, a reading of the release (76fd71f) with short runs gave R6-1 to
R6-3, and a reading of the plan for the modes and the drawn DAC gave R7-1 to R7-5. Each
row names the test or run that shows the finding closed and its state in the current tree. The comparator is
now drawn and extracted. The rows R6-1 to R7-5 quote the signoff run of .ci/run on a clean clone
of 79ea233, and R7-2 to R7-4 that of c17eea8, in which the DAC arrays are drawn and extracted. Unless a row says otherwise, the figures of the others come from the signoff run of
.ci/run on a clean clone of d089d03, in which comp_cal, comp_drift, comp_speed and the
whole-circuit benches simulate the extracted comparator (capacitance only; the other blocks of
the whole circuit are schematics) and comp_noise the schematic. The figures of that run against
the schematic ones before it are in the README, section 2. No limit was eased for any of them.

1. Findings
-----------

The table lists each finding with its failing case, severity and fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - Reset at k = 12 of a full-scale conversion at slow leaves the top plates up to 0.5 V from
       vcm, and the sign decision 500 ns later reads that residue, so the search returns s = 0.
     - high
     - Eight settling cycles with the top plates on vcm before the first decision (14 in all).
       The top-plate switch has tau under 0.5 us at vcm on the slow corner.
     - adc_reset (rows cal_after_reset and conv_after_reset, three seeds at every corner); the
       controller's testbench resets at every cycle
     - closed on the schematic: in the signoff run of .ci/run on a clean clone of b786b2d the top
       plates were within 0.3 uV of vcm at the first decision, both calibrations ended at the same
       code in all nine runs, and the conversion after them was within 1 LSB
   * - 2
     - A plain switched tail moves the input pair from weak to strong inversion across corners,
       so the trim step spreads 3.5 to 5 times.
     - high
     - Current-limited tail, wide pair in weak inversion at every corner, a fixed cap_cmim of
       about 100 fF on each preamp output. Step 0.5 to 1.0 mV and range of ±15 mV or more.
     - comp_cal prints trim_step_mv and vos_raw_mv at every corner and seed
     - closed on the extracted comparator: trim step 0.63 mV at typ, 0.54 at slow and 0.72 to
       0.73 at fast, with a raw offset of 0.75, 0.64 and 1.12 mV rms (comp_cal, 20 samples a
       corner); the full banks move the trip point by 13.95 to 19.2 mV (comp_speed). On the
       schematic (ae44a7b) the step was 0.69 to 0.70, 0.60 and 0.76 to 0.77 mV
   * - 3
     - 100 fF at each preamp output alone takes more than the planned 0.2 pJ a decision.
     - medium
     - 0.5 pJ a decision, 1.4 uW power target against 4 uW.
     - adc_dc prints p_uw (row power); comp_speed prints energy_pj
     - closed on the extracted comparator: 0.59 pJ a decision at typ (comp_speed; 0.43 at slow,
       0.87 at fast), 1.08 uW at typ from adc_dc (whole circuit); 0.52 pJ and 1.04 uW on the
       schematic (ae44a7b)
   * - 4
     - The worst droop is the first trial of a near full-scale input, with 0.49 V across the
       open top-plate switch at fast and 85 C, about 0.46 LSB for each micrometre of nMOS.
     - high
     - Top-plate switch sized for 0.25 LSB of droop over the ten trials at fast.
     - adc_dc at fast includes ±0.98 V; topsw_leak prints the leakage at each corner
     - closed on the schematic: the open switch leaks 0.28 nA at fast with 0.49 V across it, 0.16 LSB
       of droop over the ten trials (make topsw-leak; 0.013 nA at typ, 0.002 nA at slow), and
       tau at vcm is 0.36 us at slow; adc_dc at fast, with ±0.98 V among its inputs, was within
       1 LSB in the signoff run of .ci/run on a clean clone of b786b2d
   * - 5
     - One supply-rejection deck with a quiet run and four phases takes 15 to 20 minutes a
       corner.
     - medium
     - One phase a run, taken from the row's ripple_phase_ns.
     - row psrr; .ci/run prints the CPU time of each whole-circuit run and its own wall time
     - closed: the phases of that fix put no edge inside a decision (R3-1), so adc_psrr is now one
       run a mismatch sample that places all its edges itself. With the extracted comparator each
       run took 467 to 517 s of CPU and the whole of .ci/run took 1477 s on 8 cores
   * - 6
     - The DC budget left out droop, and the model's agreement had no budget.
     - medium
     - DC target 1.25 LSB; the model carries droop, injection and the residual offset.
     - adc_dc prints max_err_lsb (rows conv_dc, conv_dc_typ); model_diff_lsb (row model_agree)
     - met: conv_dc 0, 0 and 1 LSB at typ, slow and fast with the extracted comparator (CI run
       on d089d03); model_agree 0, 0 and 1 LSB (signoff sim adc_dc on 5407375). The 0.5 LSB
       target of the model is missed at fast (R5-1)
   * - 7
     - A 1.14 x 1.14 um cap_cmim fails the kit's minimum area.
     - low
     - Trim unit of 1.14 x 1.15 um.
     - DRC of the drawn comparator (drc in signoff/kabsar_comp.toml)
     - closed on the layout: the 88 unit sites of both banks are drawn 1.14 x 1.15 um and the kit's
       KLayout DRC finds no error in the cell (CI run on d089d03); the units needed a contact area
       over the whole MIM to get their TopVia1 (doc/failures.md, failure 17)
   * - R2-1
     - adc_psrr recalibrates under the wave before converting, so a shift of the offset that the
       wave causes at each decision is trimmed out and never counted.
     - high
     - The second conversion runs under the wave with the quiet calibration's code, before the
       reset and the calibration under the wave.
     - adc_psrr (row psrr), sequence in the deck
     - fixed: adc_psrr starts the wave after the first quiet conversion and converts six times
       under it with the quiet trim code, then resets, calibrates under the wave and converts
   * - R2-2
     - adc_psrr has no mismatch, so ripple couples equally to both halves and cancels.
     - high
     - Run adc_psrr with a mismatch seed, so that the trim banks are unbalanced.
     - row psrr, two mismatch samples at every corner (psrr_mismatch is gone, see R3-2)
     - fixed with the extracted comparator: all six runs gave 0 LSB, with quiet trim codes of 0
       to 3, so the banks differ by at most 3 units; a part near three sigma of raw offset is not
       among them
   * - R2-3
     - The trim correction scales with absolute temperature and the raw offset does not, so a
       code found at -20 C leaves 3.7 mV at 85 C for a 9 mV raw offset.
     - high
     - A row that calibrates at one temperature extreme and measures at the other; a lower raw
       offset target if it misses.
     - row offset_drift: comp_drift, five mismatch samples at every corner, calibrated at the
       corner's temperature and measured at the other extreme
     - met on the extracted comparator: the held code left -0.01 to 0.60 mV at typ, -0.05 to
       0.52 mV at slow and -0.15 to 0.48 mV at fast, against ±2.5 mV, so the raw offset target was
       not lowered (schematic, ae44a7b: -0.87 to 0.55, -0.88 to 0.51 and -0.49 to 0.49 mV)
   * - R2-4
     - No bench shows that the trim buses reach the comparator inside the whole circuit.
     - high
     - adc_reset ends with a full conversion after the second calibration, held to 2 LSB.
     - adc_reset (row conv_after_reset)
     - fixed: adc_reset converts +0.98 V after the second calibration (row conv_after_reset, at most
       1 LSB with the extracted comparator), row cal_in_range holds both codes inside the range
       (at most 3), and
       test_trim_buses_reach_their_banks in tests/test_core_netlist.py checks each trim pin of the
       comparator in kabsar_core against its buffered control
   * - R3-1
     - No psrr phase put a supply edge inside a decision. At typ the edge of the 495 ns phase
       landed 3 to 5 ns before the comparator clock, so vdd was flat through every decision and
       the row measured a held ±15 mV step.
     - high
     - One run a sample. It measures the comparator clock delay and the latch firing time of its
       own quiet conversion, then converts with the quiet trim code under edges of either polarity
       5 ns before the comparator clock, 5 ns after it and at the firing time, and ends with a
       calibration under the wave and one conversion.
     - row psrr (adc_psrr, two mismatch samples at every corner); each run prints where every
       edge landed against the clock and the firing (edge_N_msb and edge_N_lsb)
     - closed with the extracted comparator: the edges landed 4.96 to 5.20 ns before the clock,
       4.70 to 5.05 ns after it and -1.96 to +2.76 ns from the firing, which was 11.9 ns (typ),
       24.2 to 24.7 ns (slow) and 7.1 to 7.2 ns (fast) after the clock; the code moved 0 LSB in
       all six runs (schematic, ae44a7b: firing at 9.6 to 9.7, 19.9 to 20.2 and 5.7 ns)
   * - R3-2
     - The binding psrr row ran without mismatch, in which both halves and both trim banks match
       and a ripple cancels.
     - high
     - psrr relocked with two mismatch samples at every corner. A planted one-sided supply path,
       applied by hand to a copy, must fail it.
     - row psrr; tests/faults/psrr_supply_path.patch (the P plates' pull-up source on vdd
       instead of vref), run by hand with signoff sim at typ on a copy of 8a5a443
     - closed on the schematic: with the patch both samples moved by 4 LSB under the wave and
       the row was missed; without it both gave 0 LSB in the same hand run. The patch is not a
       signoff fault, because it would rerun six long runs
   * - R3-3
     - comp_noise drove the pair through 100 Ohm into 10 pF and integrated on a log grid to
       100 GHz. The reading found 47% of the variance above 100 MHz, from the bench's source.
     - medium
     - AC input at the pair's gates, T from the tail turning on to the latch threshold, a linear
       grid to 5/T, and the white-level estimate beside the figure.
     - row noise (comp_noise prints vn_rms_mv, vn_white_mv and tint_ns)
     - closed on the schematic: 0.183, 0.125 and 0.294 mV rms at typ, slow and fast, against a
       white-level estimate of 0.187, 0.126 and 0.308 mV, over 4.4, 12.5 and 1.6 ns (the
       schematic without its estimated wire loads; 0.179, 0.122 and 0.288 mV with them); in hand
       runs of comp_noise the figure moved by 0.1 to 0.5% between 3/T and 5/T and by less than
       0.15% with half the grid step
   * - R3-4
     - comp_speed timed decisions at trim code 0 only, and comp_cal searched with a 200 ns clock
       while the ADC decides once a microsecond.
     - medium
     - tdec_ns as the worst of codes -31, 0 and +31, each timed 1 mV from its own trip point.
       The offset after calibration shown equal at both search clocks.
     - row decision (comp_speed); hand runs of comp_cal at typ, five mismatch samples, with the
       search at 200 ns and at 1 us
     - closed on the extracted comparator: tdec_ns 13.9, 29.7 and 8.0 ns, set by the full banks
       (11.5, 23.8 and 7.0 ns at code 0), in both configurations; on the schematic (ae44a7b)
       11.2, 24.5 and 6.4 ns. vos_cal_mv and vos_raw_mv were equal to 0.1 uV at both search
       clocks in all five samples (hand runs on 8a5a443 and on a copy with a 1 us search period),
       so the search keeps its 200 ns clock. A step-halving run of comp_speed moved tdec_ns by
       less than 0.01% (schematic). The planted long tail, now typed in the layout script too,
       failed the row at every corner in signoff's faults check (58.2 to 203.8 ns)
   * - R3-5
     - adc_dc took 28.7 of signoff's 30 minutes a run and was stopped at the limit on a busy
       machine, as was most of adc_psrr.
     - high
     - One cap_cmim a bit with the area and edge of its units, trapezoidal integration without
       the step guard, chgtol=1e-16, a 100 ns step bound, one reference driver a bit for both
       sides. Every whole-circuit bench prints unresolved_decisions, held at 0.
     - rows dc_resolved, psrr_resolved and reset_resolved; .ci/run prints the CPU time, MOS count
       and Newton iterations of each whole-circuit run and its own wall time
     - closed: on the first 37 us of adc_dc at typ, 0.36 million MOS evaluations a simulated
       microsecond against 1.21 on b0c538e (hand runs on the schematic), with the eight codes and
       the trim code unchanged at every corner. With the extracted comparator (477 MOS, one a
       finger) every whole-circuit run took 124 to 517 s of CPU, no decision was left balanced,
       and .ci/run took 1477 s on 8 cores
   * - R4-1
     - In the latch's gate channel the ln track lay beside the outp/outn track. Extracted, ln
       carried 7.40 fF of wiring and lp 6.24 fF, and a part without mismatch tripped at +0.93 mV
       at trim code 0 (comp_speed at typ), where the schematic is balanced by construction.
     - medium
     - Channel tracks from the bottom: outp/outn, clk, ln, lp, clk, so ln and lp each lie between
       a clk track and the other node.
     - comp_speed's trip_zero_mv; the wiring of each node in the netlist that signoff extract
       writes, summed by node
     - fixed on the layout: ln and lp carry 8.15 fF each, and the trip point at code 0 is -0.13,
       -0.08 and -0.28 mV at typ, slow and fast (doc/failures.md, failure 20)
   * - R4-2
     - The TopMetal1 strips over each bank are 1.70 um wide, the least that TopMetal1 allows over
       a 1.14 um unit, and overhang the Metal5 bottom plates. Extracted, each output has 0.49,
       0.80, 1.40, 2.35 and 5.47 fF to the plates of bits 0 to 4, on top of 2.15, 4.3, 8.6, 17.2
       and 34.4 fF of MIM, so bit 4 weighs about 1.2 units more than bits 0 to 3 together.
     - low
     - None: the extra capacitance is the same on both sides and grows with each bit, so the
       banks stay monotonic. Neighbouring codes can also lie more than one mean step apart where
       the lowest bits carry, which row offset_cal covers.
     - comp_cal (trim_step_mv, vos_raw_mv); row offset_cal
     - accepted: the 60 calibrations of comp_cal ended at codes -3 to 3 (raw offset 0.64 to
       1.12 mV rms), and the offset after calibration stayed within -0.73 to 0.73 mV
   * - R5-1
     - At fast without mismatch adc_dc converts the centres of codes 10 and 153 to 11 and 154.
       A model whose droop is the open top-plate switch alone gives 10 and 153. The
       preamplifier's input gates draw 3 to 10 nA each while it integrates at fast, more on the
       plate below vcm, against 0.03 to 0.28 nA of switch leakage, so the droop budget of
       0.25 LSB, set for the switch, does not hold.
     - medium
     - The model's leakage table is measured on plates that carry the open switch and the
       firing comparator. The circuit is unchanged: its DC error at fast is 1 LSB, within the
       specification's 2.
     - adc_dc (model_diff_lsb, max_err_lsb); model_leakage in every model_sndr run
     - closed by R6-2: with the preamplifier's tail cut after the decision the transistors give
       10 and 153 at fast, and model_agree is 0 LSB at every corner and sample (CI run on 79ea233). Before,
       the model gave 11 for code 10 at fast and still 153 for code 153, so model_agree was 1 LSB
       there (signoff sim model_sndr on 5407375; doc/failures.md, failures 23 and 24)
   * - R5-2
     - The controller's testbench read the trim code on the edge of cal_done, which the RTL
       updates in the same step. On the routed netlist it failed 64 checks.
     - low
     - The check waits 1 ns after the edge.
     - make rtl-test; the gate-level power run of logic_flow
     - fixed (doc/failures.md, failure 25)
   * - R5-3
     - comp_clk is made by a gate from the fire register and clk. OpenSTA stopped when its
       clock-gating checks were turned on beside the generated clock on comp_clk, so that gate
       has no check in the flow.
     - low
     - None in the flow. fire changes just after the rising edge, while ~clk is low, and reaches
       the gate at least 0.31 ns (fast) and 0.76 ns (slow) after the clock edge in the routed
       netlist, read from its timing report.
     - logic_flow (flow_setup_*, flow_hold_*); logic_tb checks that comp_clk rises only on a
       falling edge of a firing cycle
     - open: stated in the datasheet, section 9
   * - R6-1
     - model_agree compares codes of inputs placed at code centres without noise or mismatch, so
       a model can misplace a transition by up to about 1.5 LSB and still agree; it did (R5-1).
     - medium
     - Project row model_residue: the model, characterised at the run's corner and sample,
       converts the eight inputs again following the transistors' decisions, and its
       differential top-plate voltage before each trial is compared with theirs (at most
       0.5 LSB). The first runs missed at fast (0.52 LSB), from a gain error of 0.1% that grew
       with the residue: the AC of model_array takes the comparator never fired, and the
       parasitic of a top plate after an evaluation is larger. The model now takes each side's
       parasitic from a step of its bottom plates with the comparator firing (model_gain).
     - adc_dc (residue_diff_lsb, two samples at every corner); tests/faults/model_no_leakage.patch
       by hand
     - met: model_residue 0.060 to 0.076, 0.064 to 0.078 and 0.099 to 0.115 LSB at typ, slow and
       fast (CI run on 79ea233); model_agree 0 LSB at every corner and sample. The planted
       tests/faults/model_no_leakage.patch, applied by hand to a copy, failed the row at fast
       before the tail cut of R6-2 (0.54 LSB against 0.44 unpatched, fast sample 1, with the
       model's AC parasitic), but on this tree it gives 0.14 LSB against 0.10 (fast sample 1 of
       the sim run of 297aca6 characterised by 20d02d0) and does not fail it: the leakage that
       it leaves out is now 0.34 nA. It stays as a listed miss
   * - R6-2
     - The preamplifier's input gates draw 3 to 10 nA at fast while its tail conducts, the whole
       500 ns half cycle, against 0.28 nA of switch leakage; adc_dc ran no mismatch.
     - high
     - Two series pMOS in the tail path, gated by the latch's decision nodes, open the tail once
       the latch has decided. conv_dc, conv_dc_typ, model_agree and power relocked with two
       mismatch samples at every corner they name; project row droop (0.25 LSB).
     - adc_dc (droop_lsb, max_err_lsb, two samples at every corner); comp_speed, comp_noise,
       comp_cal
     - met: droop 0.016, 0.003 and 0.19 LSB at typ, slow and fast, conv_dc 0 LSB in all six runs,
       where the fast corner gave 1 LSB before (CI run on 79ea233); the fast corner's gate current fell from
       3.7 to 0.32 nA (doc/failures.md, failure 29). decision 16.1, 35.5 and 9.0 ns, noise 0.182,
       0.125 and 0.293 mV rms, offset_cal within -0.76 to 0.66 mV, psrr 0 LSB
   * - R6-3
     - A step from +0.98 V to -0.98 V between samples kicks the top plates by about 1 V at the
       start of tracking, past the rails; adc_dc's inputs rose in order.
     - high
     - See R7-1. adc_dc converts its eight inputs in an order that alternates sign and prints
       top_min_v and top_max_v, held by the project rows top_low (-0.1 V) and top_high
       (vref + 0.1 V). The first trial of a full-scale input also swung the top plate to
       -0.36 V while the small plates' switches outran the MSB's: the reference switches now
       scale with their plates and their nMOS are driven from vref (doc/failures.md, 26 and
       27).
     - adc_dc (top_min_v, top_max_v, two samples at every corner)
     - met: top plates within -0.038 to 1.021 V at typ, -0.012 to 1.062 V at slow and -0.020 to
       1.019 V at fast (CI run on 79ea233); before, -0.357 V and +1.07 V at typ
   * - R7-1
     - Parking the bottom plates with the top plates floating splits the same kick into two
       steps.
     - high
     - In cycle 0 the top plates return to vcm while every bottom plate, the dummy too, parks on
       vcm through a third switch in kabsar_refsw and kabsar_refdum (mid[10:0]); tracking starts
       in cycle 1.
     - adc_dc (top_low, top_high); dac_settle (park_tau_ns, top_kick_mv); logic_tb and the
       controller's testbench check cycle 0 and that a reset opens every switch
     - closed: as R6-3; the park moves the MSB plate with a tau of 19 ns at slow and leaves the top
       plate 22 mV below vss at the start of tracking (dac_settle at slow, signoff sim on
       7870e22), 0.4 to 20.7 ns and -37 to +64 mV at the seven crossings (doc/crossings.md,
       24582a2);
       logic_tb 0 failures, logic_reset 0 unknown outputs
   * - R7-2
     - A free-running idle counter costs 0.15 uW or more at 1 MHz, so the planned power at
       1 kS/s could not be met.
     - medium
     - A start input, so the chip's timer sets the rate and may stop the clock while the macro
       waits in k = 7 (the reduced-rate mode), and the registers that hold are clock-gated.
     - adc_rate (rate_conv, e_conv_pj, p_wait_nw); logic_flow (energy_typ_pj, leakage_typ_nw);
       logic_tb and the controller's testbench (start held high, pulsed, rising in a conversion,
       a reset in the wait)
     - closed as a mode: codes exact after a wait of 100.5 us with the clock stopped at every
       corner; at typ 21.8 pJ and 10.5 nW analog with the drawn arrays, 45.2 pJ and 82.8 nW of
       routed logic (CI run on c17eea8). At 1 kS/s that is 149.4 nW in tri-level mode and
       160.3 nW in conventional mode, which misses the target of 150 nW and stands in
       signoff/pending after three recorded attempts on the logic's leakage (Kabsar design
       failures, notes 38 and 39); before the arrays were drawn the figures were 147.1 and
       153.6 nW (CI run on 1b24a94)
   * - R7-3
     - Tri-level switching of a 1024-unit array whose first step moves 512 units draws 3.34 pJ a
       conversion on average, not the planned 2 pJ.
     - medium
     - Targets of 3.4 pJ and 0.7 uW.
     - adc_tri's power (row tri_power, p_vref_uw)
     - open: with the drawn arrays 0.542 uW at typ meets 0.7 uW, but vref takes 0.286 uW,
       5.7 pJ a conversion, against 22.2 pJ in conventional mode over the same eight inputs, and
       misses 3.4 pJ, because the reference also charges the arrays' wiring (Kabsar design
       failures, note 43); codes exact at every corner and sample (CI run on c17eea8); in
       signoff/pending. With schematic arrays the figures were 0.428 uW and 3.4 pJ (CI run on
       1b24a94)
   * - R7-4
     - A 2.5 um cap_cmim has a 3.7 um Metal5 plate, so the planned 3.5 um pitch overlaps
       neighbouring plates of different bits.
     - medium
     - A pitch of 3.94 um or more, about 18,000 um2 a side.
     - the drawn DAC's DRC and LVS (signoff/kabsar_dac.toml)
     - closed: the array is drawn at a pitch of 4.2 um, 22,933 um2 a side, because plates of
       different bits 0.24 um apart coupled the bits (Kabsar design failures, note 43); DRC, LVS
       and dac_dnl pass, SIGNOFF PASS in the CI run on c17eea8
   * - R7-5
     - Parking at the mid-scale code through vref draws 5.0 pJ a conversion on average.
     - medium
     - The park uses the vcm switches in both modes and draws no charge from vref.
     - adc_dc (power, p_vref_uw)
     - closed: the park draws from vcm, which delivered 0.0005 uW at typ against 0.68 uW from vref
       (CI run on 79ea233)
