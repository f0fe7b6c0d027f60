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
     - STATE_1
   * - 2
     - A plain switched tail moves the input pair from weak to strong inversion across corners,
       so the trim step spreads 3.5 to 5 times.
     - high
     - Current-limited tail, wide pair in weak inversion at every corner, a fixed cap_cmim of
       about 100 fF on each preamp output. Step 0.5 to 1.0 mV and range of ±15 mV or more.
     - comp_cal prints trim_step_mv and vos_raw_mv at every corner and seed
     - STATE_2
   * - 3
     - 100 fF at each preamp output alone takes more than the planned 0.2 pJ a decision.
     - medium
     - 0.5 pJ a decision, 1.4 uW power target against 4 uW.
     - adc_dc prints p_uw (row power); comp_speed prints energy_pj
     - STATE_3
   * - 4
     - The worst droop is the first trial of a near full-scale input, with 0.49 V across the
       open top-plate switch at fast and 85 C, about 0.46 LSB for each micrometre of nMOS.
     - high
     - Top-plate switch sized for 0.25 LSB of droop over the ten trials at fast.
     - adc_dc at fast includes ±0.98 V; topsw_leak prints the leakage at each corner
     - STATE_4
   * - 5
     - One supply-rejection deck with a quiet run and four phases takes 15 to 20 minutes a
       corner.
     - medium
     - One phase a run, taken from the row's ripple_phase_ns.
     - row psrr at every corner and phase; .ci/run prints its wall time
     - STATE_5
   * - 6
     - The DC budget left out droop, and the model's agreement had no budget.
     - medium
     - DC target 1.25 LSB; the model carries droop, injection and the residual offset.
     - adc_dc prints max_err_lsb (rows conv_dc, conv_dc_typ); model_diff_lsb (row model_agree)
     - STATE_6
   * - 7
     - A 1.14 x 1.14 um cap_cmim fails the kit's minimum area.
     - low
     - Trim unit of 1.14 x 1.15 um.
     - DRC of the drawn comparator
     - STATE_7
   * - R2-1
     - adc_psrr recalibrates under the wave before converting, so a shift of the offset that the
       wave causes at each decision is trimmed out and never counted.
     - high
     - The second conversion runs under the wave with the quiet calibration's code, before the
       reset and the calibration under the wave.
     - adc_psrr (row psrr), sequence in the deck
     - STATE_R21
   * - R2-2
     - adc_psrr has no mismatch, so ripple couples equally to both halves and cancels.
     - high
     - Run adc_psrr with a mismatch seed, so that the trim banks are unbalanced.
     - STATE_R22_TEST
     - STATE_R22
   * - R2-3
     - The trim correction scales with absolute temperature and the raw offset does not, so a
       code found at -20 C leaves 3.7 mV at 85 C for a 9 mV raw offset.
     - high
     - A row that calibrates at one temperature extreme and measures at the other; a lower raw
       offset target if it misses.
     - STATE_R23_TEST
     - STATE_R23
   * - R2-4
     - No bench shows that the trim buses reach the comparator inside the whole circuit.
     - high
     - adc_reset ends with a full conversion after the second calibration, held to 2 LSB.
     - adc_reset (row conv_after_reset)
     - STATE_R24
