.. ----------------------------------------------------------------------------
.. design_review.rst: findings of the design reviews and their state
.. ----------------------------------------------------------------------------

Kabsar design review
====================

The plan was read against the specification before design work began, and the findings below
were fixed in the plan. A second reading of the plan gave the cases R2-1 to R2-4. Each row names
the test or run that shows the finding closed and its state in the current tree. No limit was
eased for any of them.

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
     - closed on the schematic: trim step 0.69 to 0.70 mV at typ, 0.60 at slow and 0.76 to 0.77 at
       fast, with a raw offset of 0.93, 0.93 and 1.15 mV rms (comp_cal, 20 samples a corner, same
       run); the range of 31 steps is ±18.6 mV or more
   * - 3
     - 100 fF at each preamp output alone takes more than the planned 0.2 pJ a decision.
     - medium
     - 0.5 pJ a decision, 1.4 uW power target against 4 uW.
     - adc_dc prints p_uw (row power); comp_speed prints energy_pj
     - closed on the schematic: 0.52 pJ a decision at typ (comp_speed; 0.36 at slow, 0.79 at fast),
       1.07 uW at typ from adc_dc (same run)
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
     - row psrr at every corner and phase; .ci/run prints its wall time
     - closed: each run takes its phase from ripple_phase_ns; the whole of .ci/run on a clean
       clone of b786b2d took 5364 s on 8 cores
   * - 6
     - The DC budget left out droop, and the model's agreement had no budget.
     - medium
     - DC target 1.25 LSB; the model carries droop, injection and the residual offset.
     - adc_dc prints max_err_lsb (rows conv_dc, conv_dc_typ); model_diff_lsb (row model_agree)
     - conv_dc met on the schematic (0, 0 and 1 LSB at typ, slow and fast in the same run); the
       model is not built yet, so model_agree is pending
   * - 7
     - A 1.14 x 1.14 um cap_cmim fails the kit's minimum area.
     - low
     - Trim unit of 1.14 x 1.15 um.
     - DRC of the drawn comparator
     - open: the comparator is not drawn yet (pending comp-layout), so the trim unit's area is judged
       on the schematic only
   * - R2-1
     - adc_psrr recalibrates under the wave before converting, so a shift of the offset that the
       wave causes at each decision is trimmed out and never counted.
     - high
     - The second conversion runs under the wave with the quiet calibration's code, before the
       reset and the calibration under the wave.
     - adc_psrr (row psrr), sequence in the deck
     - fixed: adc_psrr starts the wave after the first quiet conversion and converts under it with
       the quiet trim code, then resets, calibrates under the wave and converts twice
   * - R2-2
     - adc_psrr has no mismatch, so ripple couples equally to both halves and cancels.
     - high
     - Run adc_psrr with a mismatch seed, so that the trim banks are unbalanced.
     - row psrr_mismatch: adc_psrr with mismatch samples 1 to 6 at fast, ripple phases 495 and
       995 ns
     - fixed on the schematic: all twelve runs gave 0 LSB in the signoff run of .ci/run on a
       clean clone of b786b2d; the trim codes of these samples are -2 to 1, so the banks differ
       by at most 2 units; a part near three sigma of raw offset is not among them
   * - R2-3
     - The trim correction scales with absolute temperature and the raw offset does not, so a
       code found at -20 C leaves 3.7 mV at 85 C for a 9 mV raw offset.
     - high
     - A row that calibrates at one temperature extreme and measures at the other; a lower raw
       offset target if it misses.
     - row offset_drift: comp_drift, five mismatch samples at every corner, calibrated at the
       corner's temperature and measured at the other extreme
     - met on the schematic: the held code left -0.87 to 0.55 mV at typ, -0.88 to 0.51 mV at slow
       and -0.49 to 0.49 mV at fast, against ±2.5 mV (same run), so the raw offset target was not
       lowered
   * - R2-4
     - No bench shows that the trim buses reach the comparator inside the whole circuit.
     - high
     - adc_reset ends with a full conversion after the second calibration, held to 2 LSB.
     - adc_reset (row conv_after_reset)
     - fixed: adc_reset converts +0.98 V after the second calibration (row conv_after_reset, at most
       1 LSB in the same run), row cal_in_range holds both codes inside the range, and
       test_trim_buses_reach_their_banks in tests/test_core_netlist.py checks each trim pin of the
       comparator in kabsar_core against its buffered control
