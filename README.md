# Kabsar

Kabsar is a 10-bit, 50 kS/s fully differential SAR ADC hard macro on IHP SG13G2. It runs from
1.2 V (1.08 to 1.32 V) at -20 to 85 C and serves an eight-channel ECG and EEG sensor interface,
whose front ends share the converter through a multiplexer. Each time it leaves reset it trims
its own comparator offset by a successive-approximation search over two 5-bit banks of switched
MIM capacitors on the preamplifier outputs, then holds the code and converts in 20 cycles of a
1 MHz clock. Full scale is ±1.0 V differential with a 1.0 V reference, so one LSB is 1.95 mV.

## 1. Block diagram

The diagram shows one side of the signal path and the shared comparator. The N side mirrors
the P side, and the controller drives every switch and reads the comparator.

```
 vinp --[tgate x11]--+-- bottom plates --[kabsar_dac P]-- top_p --+--[preamp]--[latch]--> q
                     |                                            |   trim_p   trim_n
 vref, vss --[refsw x10]--+                     vcm --[topsw]-----+     |        |
                                                                     [trim]   [trim]
 clk, rst_n --> kabsar_ctrl (SystemVerilog) --> samp_top samp_in ref_en dac[9:0]
                                                comp_clk trim_p[4:0] trim_n[4:0]
```

The blocks are listed below. Each analog block is one hand-written SPICE subcircuit, except the
DAC array, which spice/gen_dac.py types out from its unit size and bit count.

| Cell | File | Contents |
|---|---|---|
| kabsar_tgate | spice/kabsar_tgate.spice | CMOS transmission gate, input switch of each bottom plate |
| kabsar_topsw | spice/kabsar_topsw.spice | top-plate switch to vcm: pMOS with a stack of two short nMOS |
| kabsar_refsw | spice/kabsar_refsw.spice | break-before-make drive of one bit's P and N bottom plates to vref or vss |
| kabsar_refdum | spice/kabsar_refdum.spice | one switch for each dummy plate (P to vss, N to vref) |
| kabsar_dac | spice/kabsar_dac.spice | 512 .. 1 units and a dummy of 2.5 x 2.5 um cap_cmim, one capacitor a bit with their area and edge (generated) |
| kabsar_preamp | spice/kabsar_preamp.spice | pMOS-input integrating preamplifier in weak inversion |
| kabsar_latch | spice/kabsar_latch.spice | StrongARM latch with an SR latch |
| kabsar_trim | spice/kabsar_trim.spice | 16, 8, 4, 2, 1 units of 1.14 x 1.15 um cap_cmim, nMOS switched |
| kabsar_comp | spice/kabsar_comp.spice | preamplifier, latch and both trim banks |
| kabsar_ctlbuf | spice/kabsar_ctlbuf.spice | inverter pair through which each control enters the core |
| kabsar_core | spice/kabsar_core.spice | the analog top: two DACs, 22 tgates, 10 refsw and a refdum, two topsw, comparator |
| kabsar_ctrl | rtl/kabsar_ctrl.sv | calibration and conversion sequencer |

## 2. Results

Each figure below comes from the schematic (no layout is extracted yet), in the signoff run of
`.ci/run` on a clean clone of commit ae44a7b with an empty HOME. The Bench column names the
run behind each figure, with its number of mismatch samples a corner where it has any. Rows
marked *project* are the project's own rows in signoff/kabsar.toml, and the others are the
specification's.

| Row | Bench (runs a corner) | Limit | typ | slow | fast | State |
|---|---|---|---|---|---|---|
| conv_dc: worst code error of eight inputs up to ±0.98 V | adc_dc (1) | ≤ 2 LSB | 0 | 0 | 1 | met |
| conv_dc_typ: the same at typ alone | adc_dc (1) | ≤ 2 LSB | 0 | | | met |
| power over the conversions | adc_dc (1) | ≤ 4 uW at typ | 1.04 | 0.99 | 1.59 | met |
| psrr: worst code shift under a 30 mV square wave with edges before, during and at the decisions | adc_psrr (2 samples) | ≤ 1 LSB | 0 | 0 | 0 | met |
| offset_cal: offset after calibration | comp_cal (20 samples) | ±2.5 mV | -0.60 .. 0.70 | -0.60 .. 0.54 | -0.62 .. 0.74 | met |
| offset_cal_stretch: the same (stretch) | comp_cal (20 samples) | ±1.5 mV | -0.60 .. 0.70 | -0.60 .. 0.54 | -0.62 .. 0.74 | met |
| noise: preamplifier input-referred noise at decision time | comp_noise (1) | ≤ 0.5 mV rms | 0.179 | 0.122 | 0.288 | met |
| decision: worst decision time of trim codes -31, 0 and +31 for 1 mV | comp_speed (1) | ≤ 50 ns | 11.2 | 24.5 | 6.4 | met |
| *project* cal_after_reset: trim code change after a reset at k = 12 | adc_reset (3 samples) | 0 | 0 | 0 | 0 | met |
| *project* conv_after_reset: +0.98 V after the second calibration | adc_reset (3 samples) | ≤ 2 LSB | 0 | 0 | 0 .. 1 | met |
| *project* cal_in_range: largest trim code of both calibrations | adc_reset (3 samples) | ≤ 30 | 1 | 2 | 2 | met |
| *project* offset_drift: offset at the other temperature extreme with the held code | comp_drift (5 samples) | ±2.5 mV | -0.87 .. 0.55 | -0.88 .. 0.51 | -0.49 .. 0.49 | met |
| *project* dc_resolved: decisions still balanced 60 ns after the comparator clock | adc_dc (1) | 0 | 0 | 0 | 0 | met |
| *project* psrr_resolved: the same | adc_psrr (2 samples) | 0 | 0 | 0 | 0 | met |
| *project* reset_resolved: the same | adc_reset (3 samples) | 0 | 0 | 0 | 0 | met |
| model_agree, sndr, sndr_stretch | | | | | | not built yet (model_agree and sndr in signoff/pending; sndr_stretch is a stretch row) |
| logic_bench, logic_reset, flow_route, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | | | | | | not built yet (pending) |

Other figures of the same run are listed below. The eight codes of adc_dc were 10, 153, 296,
440, 583, 727, 870 and 1013 at typ and slow, and 11 and 1012 at the ends at fast, with trim
code 0 at every corner. comp_cal gave a trim step of 0.69 to 0.70 mV at typ, 0.60 mV at slow
and 0.76 to 0.77 mV at fast, and a raw comparator offset of 0.93, 0.93 and 1.17 mV rms (20
samples). comp_speed found the trip points of the full banks at ±17.95, ±15.35 and ±19.90 mV,
decided in 9.3, 19.3 and 5.6 ns at code 0, and took 0.52, 0.36 and 0.79 pJ a decision.
comp_noise integrated over 4.6, 13.1 and 1.7 ns, and its white-level estimate was 0.182, 0.123
and 0.301 mV rms. adc_psrr measured the latch firing 9.6 to 9.7 ns (typ), 19.9 to 20.2 ns
(slow) and 5.7 ns (fast) after the comparator clock in its quiet conversion, and its edges
under the wave landed 4.8 to 5.2 ns before the clock, 4.9 to 5.0 ns after it and between -1.3
and +2.9 ns of the firing. In slow sample 1 the calibration under the wave ended at trim code 1
against 0 in quiet, and the conversion after it did not move.

No row uses topsw_leak or dac_settle, so signoff does not run them. `make topsw-leak`, run by
hand on b786b2d, gave a leakage of the open top-plate switch of 0.013, 0.002 and 0.28 nA at
typ, slow and fast with 0.49 V across it, which is 0.16 LSB of droop at fast over the ten
trials (schematic). dac_settle, run by hand with signoff sim at slow on ae44a7b, gave an MSB
time constant of 6.07 ns and a settling error of 0.0001 LSB.

### 2.1 Simulation cost

Every whole-circuit bench prints its MOS count, Newton iterations and CPU time from ngspice's
own statistics, and `.ci/run` lists them. The table gives the CPU time of each run in the same
CI run, one thread a run. The whole of `.ci/run` took 1129 s on 8 cores.

| Bench | Simulated | typ | slow | fast | M MOS evaluations / us |
|---|---|---|---|---|---|
| adc_dc | 178 us | 389 s | 384 s | 368 s | 0.38 .. 0.40 |
| adc_psrr, two samples | 192.6 us | 452, 453 s | 468, 456 s | 432, 406 s | 0.41 .. 0.44 |
| adc_reset, three samples | 64.6 us | 114 .. 121 s | 110 .. 115 s | 99 .. 108 s | 0.31 .. 0.33 |

On the first 37 us of adc_dc at typ (calibration and one conversion) the circuit of b0c538e
took 1.21 million MOS evaluations per simulated microsecond (728 MOS at 1655 Newton iterations
a microsecond) and 288 s of CPU. The present circuit takes 0.36 million (446 MOS at 796) and
56 s, in hand runs with signoff sim on this machine. The steps between the two are in
doc/failures.md, failure 12.

## 3. Use

Two commands set up and check a fresh machine that has the tools of section 5:

```
make          # the main job: the whole circuit calibrates and converts at typical
make test     # measurement tests, controller testbench and signoff run on every configuration
```

The main job takes about 6.5 minutes of CPU. It still ends with exit status 1, because adc_dc
cannot print model_diff_lsb until the real-number model is built, and signoff sim counts the row
model_agree as not measured (it stands in signoff/pending). CI runs `bash .ci/run`, which
installs the Python packages and any missing Debian tools, runs `make test`, prints the CPU time
of each whole-circuit run, signoff/pending and its own wall time, and fails on SIGNOFF FAIL or
ERROR.
One bench runs at one corner with `make BENCH CORNER=slow` (adc_dc, adc_psrr, adc_reset,
comp_cal, comp_drift, comp_noise, comp_speed, dac_settle, topsw_leak), and `make topsw-leak` prints the
leakage of the open top-plate switch at every corner.

## 4. Sign-off

signoff is a tool that the project needs: it runs the benches at the typical, slow and fast
corners with fixed mismatch seeds and holds each figure to the specification. The limits are in
signoff/kabsar.limits.toml, a locked copy, and signoff/kabsar.toml adds the cells, the benches
and the project's own rows. Only a last line of SIGNOFF PASS is signed off. Every row, cell and
fault that is not built or not met yet stands in signoff/pending with its reason and best figure,
and the run then ends SIGNOFF OPEN. The stretch rows gate nothing, so they have no pending row:
offset_cal_stretch is measured by comp_cal, and sndr_stretch is not built yet, as it needs the
real-number model and its bench model_sndr (signoff prints it as not measured).

## 5. Tools

The project uses ngspice 45 with the PDK's PSP models, Icarus Verilog 13 through ngspice's
d_cosim, signoff, GNU make and Python 3.11 with numpy, scipy, pytest and matplotlib
(requirements.txt). The IHP SG13G2 PDK is expected under $PDK_ROOT.

## 6. Documents

doc/design_review.rst holds the findings of the design reviews and the run that shows each
closed. doc/failures.md keeps each design failure met so far with its cause and fix.
