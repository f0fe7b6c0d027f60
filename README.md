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
DAC array, which spice/gen_dac.py types out from its unit size, bit count and ring. The
comparator and the DAC array are also drawn (sections 2.2 and 2.3).

| Cell | File | Contents |
|---|---|---|
| kabsar_tgate | spice/kabsar_tgate.spice | CMOS transmission gate, input switch of each bottom plate, its enable complement shared by the bank |
| kabsar_topsw | spice/kabsar_topsw.spice | top-plate switch to vcm: pMOS with a stack of two short nMOS |
| kabsar_refsw | spice/kabsar_refsw.spice | interlocked drive of one bit's P and N bottom plates to vref, vss or vcm, switches scaled with the plate |
| kabsar_refdum | spice/kabsar_refdum.spice | interlocked switches of the dummy plates (P to vss, N to vref, both to vcm) |
| kabsar_dac | spice/kabsar_dac.spice | 512 .. 1 units and a dummy of 2.5 x 2.5 um cap_cmim in a ring of 132 vss dummies, every unit its own capacitor, as drawn in layout/kabsar_dac.tcl (generated) |
| kabsar_preamp | spice/kabsar_preamp.spice | pMOS-input integrating preamplifier in weak inversion, tail opened by the latch's decision |
| kabsar_latch | spice/kabsar_latch.spice | StrongARM latch with an SR latch |
| kabsar_trim | spice/kabsar_trim.spice | 16, 8, 4, 2, 1 units of 1.14 x 1.15 um cap_cmim, nMOS switched |
| kabsar_comp | spice/kabsar_comp.spice | preamplifier, latch and both trim banks |
| kabsar_comp layout | layout/kabsar_comp.tcl | Magic script that places the kit's device generators for the comparator and wires them (section 2.2) |
| kabsar_ctlbuf | spice/kabsar_ctlbuf.spice | inverter pair through which each control enters the core |
| kabsar_core | spice/kabsar_core.spice | the analog top: two DACs, 22 tgates, 10 refsw and a refdum, two topsw, comparator |
| kabsar_ctrl | rtl/kabsar_ctrl.sv | calibration and conversion sequencer, with the park of cycle 0 on mid[10:0] |
| kabsar_model | model/kabsar_model.sv | real-number model of kabsar_core, with model/kabsar_model_tb.sv converting a list of inputs under the controller |
| kabsar_ctrl flow | flow/ | design configuration and constraints of the controller for the stock OpenROAD flow |

## 2. Results

Each figure below comes from the signoff run of `.ci/run` on a clean clone of commit c17eea8
with an empty HOME, unless its row is marked †. The comparator and the DAC array are drawn
(sections 2.2 and 2.3), and every bench that holds them simulates their extracted netlists
(capacitance only): comp_cal, comp_drift, comp_speed, model_sndr's characterisation and
searches, and the whole-circuit benches adc_dc, adc_tri, adc_rate, adc_psrr and adc_reset. In
the whole-circuit runs the switches and control buffers are still schematics, which is why
signoff reports those rows as met on the schematic. comp_noise stays on the schematic, as its
row says. The Bench column names the run behind each figure, with its
number of mismatch samples a corner where it has any, and a range gives the least and greatest
value over the samples. Rows marked *project* are the project's own rows in
signoff/kabsar.toml, and the others are the specification's.

| Row | Bench (runs a corner) | Netlist | Limit | typ | slow | fast | State |
|---|---|---|---|---|---|---|---|
| conv_dc: worst code error of eight inputs up to ±0.98 V, in alternating sign | adc_dc (2 samples) | whole circuit, comparator and arrays extracted | ≤ 2 LSB | 0 | 0 | 0 | met |
| conv_dc_typ: the same at typ alone | adc_dc (2 samples) | whole circuit, comparator and arrays extracted | ≤ 2 LSB | 0 | | | met |
| power over the conversions | adc_dc (2 samples) | whole circuit, comparator and arrays extracted | ≤ 4 uW at typ | 1.368 | 1.390 | 2.047 .. 2.067 | met |
| model_agree: largest code difference of the model against the transistors on the eight inputs | adc_dc (2 samples) | model and whole circuit | ≤ 1 LSB | 0 | 0 | 0 | met |
| psrr: worst code shift under a 30 mV square wave with edges before, during and at the decisions | adc_psrr (2 samples) | whole circuit, comparator and arrays extracted | ≤ 1 LSB | 0 | 0 | 0 | met |
| offset_cal: offset after calibration | comp_cal (20 samples) | comparator extracted | ±2.5 mV | -0.48 .. 0.66 | -0.29 .. 0.46 | -0.76 .. 0.51 | met |
| offset_cal_stretch: the same (stretch) | comp_cal (20 samples) | comparator extracted | ±1.5 mV | -0.48 .. 0.66 | -0.29 .. 0.46 | -0.76 .. 0.51 | met |
| noise: preamplifier input-referred noise at decision time | comp_noise (1) | comparator schematic | ≤ 0.5 mV rms | 0.182 | 0.125 | 0.293 | met |
| decision: worst decision time of trim codes -31, 0 and +31 for 1 mV | comp_speed (1) | comparator extracted | ≤ 50 ns | 16.1 | 35.5 | 9.0 | met |
| sndr: -1 dBFS sine of 401 cycles in 4096 samples, worst sample | model_sndr (10 samples) | model | ≥ 56 dB | 60.39 | 60.64 | 59.68 | met |
| sndr_stretch: the same (stretch) | model_sndr (10 samples) | model | ≥ 58 dB | 60.39 | 60.64 | 59.68 | met |
| *project* sndr_nominal: the same on the part without mismatch | model_sndr (1) | model | ≥ 56 dB | 60.48 | 60.73 | 59.88 | met |
| *project* top_low: lowest top plate from the first tracking on | adc_dc (2 samples) | whole circuit, comparator and arrays extracted | ≥ -0.1 V | 0.010 .. 0.011 | 0.001 | 0.017 .. 0.018 | met |
| *project* top_high: highest top plate from the first tracking on | adc_dc (2 samples) | whole circuit, comparator and arrays extracted | ≤ 1.1 V | 0.982 | 0.984 | 0.981 | met |
| *project* droop: one top plate over the ten trials at ±0.98 V | adc_dc (2 samples) | model characterisation, comparator and arrays extracted | ≤ 0.25 LSB | 0.016 | 0.003 | 0.157 .. 0.178 | met |
| *project* model_residue: model against transistors, differential top plate before each trial | adc_dc (2 samples) | model and whole circuit | ≤ 0.5 LSB | 0.065 .. 0.101 | 0.064 .. 0.102 | 0.086 .. 0.108 | met |
| *project* cal_after_reset: trim code change after a reset at k = 12 | adc_reset (3 samples) | whole circuit, comparator and arrays extracted | 0 | 0 | 0 | 0 | met |
| *project* conv_after_reset: +0.98 V after the second calibration | adc_reset (3 samples) | whole circuit, comparator and arrays extracted | ≤ 2 LSB | 0 | 0 | 0 | met |
| *project* cal_in_range: largest trim code of both calibrations | adc_reset (3 samples) | whole circuit, comparator and arrays extracted | ≤ 30 | 0 .. 1 | 0 .. 1 | 0 .. 2 | met |
| *project* offset_drift: offset at the other temperature extreme with the held code | comp_drift (5 samples) | comparator extracted | ±2.5 mV | -0.12 .. 0.96 | -0.02 .. 0.73 | -0.55 .. 0.34 | met |
| *project* dc_resolved, psrr_resolved, reset_resolved: decisions still balanced 60 ns after the comparator clock | adc_dc, adc_psrr (2 samples), adc_reset (3 samples) | whole circuit, comparator and arrays extracted | 0 | 0 | 0 | 0 | met |
| *project* tri_conv_dc: worst code error of the eight inputs, tri-level mode | adc_tri (2 samples) | whole circuit, comparator and arrays extracted | ≤ 2 LSB | 0 | 0 | 0 | met |
| *project* tri_model_agree: model against transistors, tri-level mode | adc_tri (2 samples) | model and whole circuit | ≤ 1 LSB | 0 | 0 | 0 | met |
| *project* tri_model_residue: differential top plate before each trial, tri-level mode | adc_tri (2 samples) | model and whole circuit | ≤ 0.5 LSB | 0.047 .. 0.096 | 0.046 .. 0.099 | 0.061 .. 0.102 | met |
| *project* tri_top_low, tri_top_high: top plates from the first tracking on, tri-level mode | adc_tri (2 samples) | whole circuit, comparator and arrays extracted | -0.1 to 1.1 V | 0.019 .. 0.982 | 0.001 .. 0.982 | 0.020 .. 0.981 | met |
| *project* tri_resolved: decisions still balanced, tri-level mode | adc_tri (2 samples) | whole circuit, comparator and arrays extracted | 0 | 0 | 0 | 0 | met |
| *project* tri_power: analog power at 50 kS/s, tri-level mode | adc_tri (2 samples) | whole circuit, comparator and arrays extracted | ≤ 0.8 uW at typ | 0.542 |  | 
| *project* sndr_tri: the sndr row's sine in tri-level mode, worst sample | model_sndr (10 samples) | model | ≥ 56 dB | 60.39 | 60.64 | 59.67 | met |
| *project* rate_conv: codes before and after a wait of 100 us with the clock stopped | adc_rate (1) | whole circuit, comparator and arrays extracted | ≤ 2 LSB | 0 | 0 | 0 | met |
| *project* rate_resolved: decisions still balanced, on-demand conversion | adc_rate (1) | whole circuit, comparator and arrays extracted | 0 | 0 | 0 | 0 | met |
| *project* cal_resolved, drift_resolved: the same in the trip-point searches | comp_cal (20 samples), comp_drift (5 samples) | comparator extracted | 0 | 0 | 0 | 0 | met |
| decision on the drawn cell alone (signoff/kabsar_comp.toml) | comp_speed (1) | comparator extracted | ≤ 50 ns | 16.1 | 35.5 | 9.0 | met, SIGNOFF PASS |
| dac_dnl: largest DNL of the drawn array's extracted bit weights (signoff/kabsar_dac.toml) | dac_weights (1) | array extracted | ≤ 0.25 LSB | 0.068 | 0.044 | 0.040 | met, SIGNOFF PASS |
| logic_bench: failed checks of the controller's bench around the model | logic_tb | RTL and model | 0 | 0 | | | met |
| logic_reset: unknown outputs after any reset | logic_reset | RTL | 0 | 0 | | | met |
| flow_route: routing violations | logic_flow | routed controller | 0 | 0 | | | met |
| flow_setup_slow, flow_hold_slow: worst slack, 5% derate | logic_flow | routed controller | ≥ 0 ns | | 98.399, 0.342 | | met |
| flow_setup_fast, flow_hold_fast: worst slack, 5% derate | logic_flow | routed controller | ≥ 0 ns | | | 99.236, 0.109 | met |

The datasheet (doc/datasheet.md) gives every figure with its source and run, the power split,
the modes, the areas and the curves. The SFDR of the model was 80.7 to 83.5, 79.4 to 83.7 and
78.5 to 84.5 dB at typ, slow and fast (tri-level mode: 80.9 to 83.5, 79.4 to 83.7 and 78.7 to
84.3 dB). The eight codes of adc_dc and of adc_tri were exact at every corner and sample (1013,
10, 870, 153, 727, 296, 583 and 440 for +0.98, -0.98, +0.70, -0.70, +0.42, -0.42, +0.14 and
-0.14 V), with trim codes of -1 and 0, and adc_rate converted 870 and 296 at every corner.
comp_cal found raw offsets of 0.91, 0.85 and 1.20 mV rms (largest 1.95 mV), trim codes of -3 to
2, and mean trim steps over codes -8 to +8 of 0.625 to 0.631, 0.533 to 0.538 and 0.713 to
0.724 mV. No deck of the run was retried (retried_decks 0 in every run).

The table below sets the figures that the drawn arrays moved, against the CI run of 35692e7,
whose arrays were schematics with estimated wire loads (the same figures as the run on
1b24a94). Between the two, the arrays became the extracted drawing, each plate's units merged
into one cap_cmim (section 2.3), and the whole-circuit fixture's trapezoidal damping went from
0.4 to 0.45 (Kabsar design failures, notes 43 to 45). The codes, the trim codes of adc_dc and
adc_tri, the comparator's own figures and every row held.

| Row or figure | typ: now / before | slow | fast |
|---|---|---|---|
| power (adc_dc) | 1.368 / 0.946 uW | 1.390 / 0.965 | 2.047 .. 2.067 / 1.626 .. 1.647 |
| vref power (adc_dc) | 1.110 / 0.688 uW | 1.175 / 0.751 | 1.074 .. 1.078 / 0.653 .. 0.657 |
| tri_power (adc_tri) | 0.542 / 0.428 uW | 0.514 / 0.398 | 1.273 .. 1.290 / 1.158 .. 1.176 |
| vref power, tri-level (adc_tri) | 0.286 / 0.171 uW | 0.301 / 0.186 | 0.279 .. 0.280 / 0.164 |
| analog energy of +0.70 V (adc_rate) | 21.8 / 15.1 pJ | 21.6 / 14.8 | 35.8 / 29.2 |
| top plates (adc_dc) | 0.010 .. 0.982 / -0.029 .. 1.000 V | 0.001 .. 0.984 / -0.015 .. 1.038 | 0.017 .. 0.981 / -0.005 .. 1.004 |
| top plates (adc_tri) | 0.019 .. 0.982 / 0.011 .. 0.985 V | 0.001 .. 0.982 / -0.015 .. 0.984 | 0.020 .. 0.981 / 0.013 .. 0.985 |
| model_residue, worst sample | 0.101 / 0.094 LSB | 0.102 / 0.094 | 0.108 / 0.146 |
| tri_model_residue, worst sample | 0.096 / 0.065 LSB | 0.099 / 0.067 | 0.102 / 0.092 |
| droop, worst sample | 0.016 / 0.016 LSB | 0.003 / 0.003 | 0.178 / 0.184 |
| sndr, worst of 10 samples | 60.39 / 60.41 dB | 60.64 / 60.62 | 59.68 / 59.68 |
| sndr_tri, worst of 10 samples | 60.39 / 60.40 dB | 60.64 / 60.63 | 59.67 / 59.65 |
| cal_in_range, largest trim code (adc_reset) | 1 / 1 | 1 / 1 | 2 / 1 |

The reference now also charges the arrays' wiring: 1.14 pF between bottom plates of different
bits, which bits that switch apart recharge, and 2.65 pF from bottom plates to vss and the
substrate, most of it to the Metal4 plane under the plates (section 2.3). The reference's share
grew by 8.4 pJ a conventional conversion over the eight inputs of adc_dc and by 2.3 pJ a
tri-level one. The top plates, which swung to -0.029 and 1.038 V in the first trials, stayed
within 0.001 and 0.984 V; the cause was not traced. The SNDR moved by 0.02 dB or less.

No row uses topsw_leak or dac_settle, so signoff does not run them; doc/crossings.md gives
their figures at the seven crossings (`make crossings` on 24582a2).
dac_settle at slow, run with signoff sim on the circuit of 8161a71, gave an MSB tau of 5.65 ns,
a park tau of 19.1 ns, a settling error of 0.0002 LSB, a tracking error of 0.0002 LSB and a top
plate 22 mV below vss at the start of tracking (schematic). dac_settle's runs at the crossings
and at slow came before the arrays were drawn; topsw_leak holds no array. dac_settle at typ with the extracted arrays (signoff sim on
the circuit of b6186b0, whose arrays are those of this run) gave an MSB tau of 6.70 ns, a park
tau of 2.9 ns, a settling error of 0.0002 LSB and a tracking error of 0.0022 LSB; the crossings
were not rerun.

### 2.1 Simulation cost

Every whole-circuit bench prints its MOS count, Newton iterations and CPU time from ngspice's
own statistics, and `.ci/run` lists them. The table gives the CPU time of each run in the CI run
on c17eea8, one thread a run. The whole of `.ci/run` took 1910 s on 8 cores, **over the
30-minute aim** (1818 s on 35692e7, before the arrays were extracted, and 1926 s on bb221ae);
signoff's spec group took 1808 s of it and its faults 84 s, and signoff/kabsar_comp.toml and
signoff/kabsar_dac.toml ran beside it. A second clean-clone run, on 754d97b, which changes only
documents and the text of signoff/pending, gave the same figures and took 1853 s (spec group
1756 s, whole-circuit runs 9915 s of CPU), and a third, on 57f7dbc, whose merged array netlist
is byte for byte the same, gave the same figures in 1737 s (spec group 1644 s, whole-circuit
runs 9136 s of CPU, slowest 492 s). Three of the four runs with the drawn arrays were over the
aim, so it is met only on a quiet machine. The spec group kept all eight cores busy from its first
minute to its last three runs, so CI can only come under the aim with less CPU, not with
better packing.

| Bench | Simulated | typ | slow | fast | M MOS evaluations / us |
|---|---|---|---|---|---|
| adc_dc, two samples | 178 us | 496, 521 s | 531, 537 s | 480, 460 s | 0.43 .. 0.47 |
| adc_tri, two samples | 178 us | 408, 415 s | 438, 443 s | 394, 391 s | 0.42 .. 0.47 |
| adc_rate, one run | 161 us | 136 s | 145 s | 138 s | 0.16 .. 0.17 |
| adc_psrr, two samples | 192.6 us | 557, 589 s | 496, 496 s | 426, 432 s | 0.46 .. 0.50 |
| adc_reset, three samples | 64.6 us | 124 .. 133 s | 129 .. 139 s | 119 .. 122 s | 0.35 .. 0.39 |

The whole-circuit runs took 10085 s of CPU in all, against 9373 s on 35692e7. The slowest,
adc_psrr at typ, took 589 s, 33% of signoff's 30-minute limit and under the 10 CPU minutes that
the drawn arrays were allowed. The circuit counts 699 MOS. The extracted arrays, merged to one
cap_cmim a plate, add 2 equations to the circuit's 2625 and 1 to 4% to the Newton iterations
(adc_dc at typ, sample 1: 116,103 against 111,519; adc_psrr: 132,137 against 130,820); kept unit
by unit they added 2292 equations and 30% (Kabsar design failures, note 44). The CPU time of a
Newton iteration rises with the machine's load: adc_dc at typ took 380 to 388 s in a hand run
beside two other runs, and 496 to 521 s in CI beside seven. XSPICE lowers the truncation
tolerance of a circuit that holds the d_cosim controller from 7 to 1, and the decks raise it to
3, which took 27 to 30% of the Newton iterations away (note 40). adc_dc's and adc_tri's posts add
the model's characterisation and two model runs, about half a minute a run. adc_rate's wait of
100 us with the clock stopped costs little, because nothing switches in it.

The trip-point searches (kabsar/trip_search.py) run with the same tolerance: a comp_cal run took
16 to 23 s of CPU in its ngspice deck and a comp_drift run 17 to 24 s in its two. model_sndr
runs took about 43 s each, with the sine converted in both modes. The planted DAC fault reruns the three
runs of sndr_nominal, and the comparator's tail fault, in signoff/kabsar_comp.toml, the three of
its decision row.

On the first 37 us of adc_dc at typ (calibration and one conversion) the circuit of b0c538e
took 1.21 million MOS evaluations per simulated microsecond (728 MOS at 1655 Newton iterations
a microsecond) and 288 s of CPU. The schematic circuit of 791c2e0 took 0.36 million (446 MOS at
796) and 56 s, in hand runs with signoff sim on this machine. The steps between the two are in
doc/failures.md, failure 12.

### 2.2 Comparator layout

![Layout of kabsar_comp](doc/kabsar_comp_layout.png)

layout/kabsar_comp.tcl is one Magic script that places the kit's own device generators
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim) and wires them with painted rectangles; it has no
router. `make layout` runs it into build/layout, and `make layout-png` draws the picture above
from the GDS that `signoff extract` writes (doc/plot_layout.py). Both halves are drawn by the
same code, mirrored about the vertical axis: the outp side on the left, the outn side on the
right. From the bottom up:

- the trim banks and the integration capacitors: each bank is four rows of eleven unit sites
  of 1.14 x 1.15 um at a pitch of 3.39 um, with bits by column (16, 8, 4, 2 and 1 units) and
  dummies at both ends of every row and on the spare sites. The dummies have both plates on
  the preamplifier output. Top plates are TopMetal1 strips, bottom plates Metal5 islands, one a
  bit, each leaving the bank at its top row to its switch;
- the banks' switches and bottom-plate resets, the output resets and the clock inverter's
  nMOS, on one substrate rail;
- the input pair as dummy, A, B, B, A, dummy in one n-well: each of A (inp, drain outn) and B
  (inn, drain outp) is half of one input device, six fingers of 5 x 0.25 um, so both devices
  have their centroid on the axis. The common source is one Metal1 strap, and each drain
  strap crosses the whole row;
- the preamplifier tail and the clock inverter's pMOS, with the two tail switches that the
  latch's decision nodes open at the ends of the tail's row;
- the StrongARM latch: input devices, cross-coupled pairs and output inverters mirrored about
  the same axis, with the tail on it. In its gate channel ln and lp each lie between a clk
  track and the other node, so both carry the same wiring load;
- the SR hold latch.

Every port is labelled on metal in the top cell. In signoff/kabsar_comp.toml (kind analog) the
cell passes the kit's KLayout DRC, LVS against spice/kabsar_comp.spice and extraction, and its
decision row is met at every corner: SIGNOFF PASS in the CI run on c17eea8. It measures
4148 um2 (kabsar_comp.area_um2) and carries 152 fF of wiring capacitance
(kabsar_comp.wiring_fF); on d089d03, before the tail switches, 33.3 fF of 148 fF was on each
preamplifier output and 8.15 fF on each latch node. The planted fault tests/faults/layout_trim_bit.patch wires one unit of bit 4 to bit 3 in
the script, and signoff's lvs check fails on it.

### 2.3 DAC layout

![Layout of kabsar_dac](doc/kabsar_dac_layout.png)

layout/kabsar_dac.tcl draws the binary array, one cell that the macro places twice, from the
kit's cap_cmim generator in loops and painted rectangles, with no router. `make layout` runs it
after the comparator. It measures 146.3 x 156.8 um, 22,933 um2 (kabsar_dac.area_um2):

- 1024 units of 2.5 x 2.5 um (9.78 fF as extracted) in a 32 x 32 matrix at a pitch of 4.2 um,
  in a ring of 132 units with both plates on vss. The plates of different bits stand 0.5 um
  apart, twice the wide-line space; with the column lines alternating between two layers, that
  cut the coupling between bits from 2.4 to 1.3 pF (Kabsar design failures, note 43);
- bits by a common-centroid rule: each site pairs with its mirror through the centre, and each
  bit is a regular lattice of pairs over the whole array, so a linear gradient moves no bit's
  weight. b0 and the dummy sit on the two sites that touch the centre. The rows are scrambled
  by the column so that the outer rows hold every bit in proportion;
- the top plate, the comparator's input, is a TopMetal1 strip over each row of pads, joined by
  spines over the first and last columns;
- each column carries one line a bit under the plates, alternating between Metal3 and Metal2,
  down to eleven Metal4 buses below the array, whose left ends are the ports. A via stack in
  each plate's margin drops the unit onto its line;
- a vss plane on Metal4 lies between the lines and the plates, with a hole round each via pad,
  so that a line sees the top plate only there. Without it bit 9, which has the least line a
  unit, came out 0.19 units light (note 43).

spice/kabsar_dac.spice is the netlist that LVS compares against the drawing: every unit and
ring dummy as its own cap_cmim, typed out by spice/gen_dac.py. In signoff/kabsar_dac.toml (kind
analog, with its own limits file) the cell passes the kit's KLayout DRC, LVS and extraction,
and its row dac_dnl is met at every corner: SIGNOFF PASS in the CI run on c17eea8.
benches/dac_weights.sp steps each bottom net in turn
from vss to vref through 100 Ohm with the top plate floating, and its post takes each bit's
weight from the top plate's step and prints the extracted array's parasitics. The planted fault
tests/faults/layout_dac_unit_bit.patch wires one unit of bit 3 to bit 4's line, and lvs fails
on it.

| Figure (CI run on c17eea8, signoff/kabsar_dac.toml, dac_weights, extracted) | typ | slow | fast | Target |
|---|---|---|---|---|
| dac_dnl: largest DNL of the extracted bit weights | 0.068 | 0.044 | 0.040 | ≤ 0.25 LSB |
| INL of the same weights | 0.050 | 0.038 | 0.036 | LSB |
| Top plate's capacitance beside the array's | 1.28% | 1.16% | 1.40% | under 10% |
| Top plate to ground, extracted | 133 fF, 1.33% of the array | | | under 10% |
| Largest coupling of a bottom net to the top plate | 18.9 units (b9) | | | |
| Largest coupling beyond the bit's share | 0.018 units (b5) | | | under 0.05 units |
| Between bottom nets of different bits | 1.14 pF | | | |
| Bottom nets to vss and substrate | 2.65 pF | | | |

A coupling of a bottom net to the top plate in proportion to its units scales every weight
alike and costs gain only, so the plan's 0.05 units is read as the coupling beyond the bit's
share, which is the weight error. The top plate's capacitance beside the array's is 1 -
array_share of the bench, at each corner's capacitor density.

The whole-circuit runs and the model's characterisation simulate the extracted array: `make
layout` takes signoff's extraction (`signoff extract`) and merges each bottom plate's units into
one cap_cmim of the same area and edge (`spice/gen_dac.py --merge`), keeping every wiring
capacitor as extracted. That is the same capacitance, since the kit's model is CJ times area
plus CJSW times edge, and the same mismatch, since the kit scales its area draw by 1/sqrt(w l),
at one internal node a bit instead of one a unit. signoff/kabsar.toml gives it as the array's
extracted netlist, and signoff simulates it once netgen has matched it with
spice/kabsar_dac.spice. With every unit as its own cap_cmim, the two arrays added 2292 equations
and 30% to the CPU time of the first 20 us of adc_dc; merged, they add 2 equations, and 4% over
the whole of adc_dc at typ (hand runs of one deck, note 44).

## 3. Use

Two commands set up and check a fresh machine that has the tools of section 5:

```
make          # the main job: the whole circuit calibrates and converts at typical
make test     # measurement tests, controller testbench and signoff run on every configuration
```

`make layout` draws the comparator and the DAC array into build/layout and writes the array's
extracted netlist with its units merged (build/extracted); the benches and `make test` do it
first.
The main job takes about 7 minutes of CPU, about half a minute of which is the model's
characterisation at the typical corner and its conversion of the same eight inputs. CI runs `bash .ci/run`, which
installs the Python packages and any missing Debian tools, runs `make test`, prints the CPU time
of each whole-circuit run, signoff/pending and its own wall time, and fails on SIGNOFF FAIL or
ERROR.
One bench runs at one corner with `make BENCH CORNER=slow` (adc_dc, adc_tri, adc_rate,
adc_psrr, adc_reset, comp_cal, comp_drift, comp_noise, comp_speed, dac_settle, topsw_leak, model_sndr, logic_tb,
logic_reset, logic_flow), and `make topsw-leak` prints the leakage of the open top-plate switch
at every corner. `make plots` draws the datasheet's curves of the model and the comparator's
offsets from the folders of the last signoff run (doc/plot_model.py). `make crossings` runs
comp_speed, comp_cal, comp_noise, topsw_leak and dac_settle with five mismatch samples at the
seven crossings of the specification's ranges in signoff/crossings/kabsar_crossings.toml, outside
CI, and writes doc/crossings.md (benches/crossings_table.py); `CROSS_JOBS=N` sets its cores.

### 3.1 Real-number model

model/kabsar_model.sv has the controls of kabsar_core as its ports and the inputs as reals. Each
top plate holds the charge that it took when its switch opened, plus the switch's injection and
kT/C, and moves with its bottom plates by C_k / C_total. Its leakage, read from a table against
the plate's distance from vcm, charges it between events. The comparator decides the difference
of the plates against its raw offset moved by the trim code times a step that scales with
absolute temperature, plus Gaussian noise of the comparator's rms from a fixed seed. Every
parameter comes from block runs at the run's corner and mismatch seed (benches/model_char.py):

| Parameter | Run |
|---|---|
| bit and dummy capacitance of each side | AC of both DAC arrays with their open switches and the comparator's inputs |
| parasitic capacitance of each top plate | a 0.45 V step of every bottom plate of a side, with the switches open and the comparator firing on the plates (model_gain) |
| charge injection of each top-plate switch | transient of both switches opening onto their arrays from the control buffer |
| leakage against plate voltage | drift of floating arrays with an open switch and the firing comparator on each |
| raw offset and trim step | trip-point searches at codes 0 and +8 on the extracted comparator (kabsar/trip_search.py, shared with comp_cal) |
| noise | comp_noise's deck |

The parasitic comes from a large step rather than the AC, because an evaluation leaves the
comparator's inputs with more capacitance than the AC of a comparator that never fired sees.
Taken from the AC, the model's top plates moved 0.1% more than the transistors' and missed the
row model_residue at fast (doc/failures.md, failure 33).

A plate whose mid bit is high sits on vcm in the model as in the core, so tri-level switching
needs no equation of its own: the testbench's +tri sets the controller's tri_level pin, and the
same top-plate equation follows the plates as they leave vcm one bit at a time.

model_sndr then runs the controller RTL around the model in Icarus on the -1 dBFS sine in both
modes from one characterisation, about 45 s of CPU a run. adc_dc and adc_tri run the same
characterisation without noise, since their transients have none, and convert their own eight
inputs on the model twice: once with the model's own decisions, for model_agree and
tri_model_agree, and once following the transistors' decisions (+follow), so that both sets of
top plates take the same path. The model then records its differential top-plate voltage
before every decision (+residues), which is compared with the transistors' at the same instants
(rows model_residue and tri_model_residue).

## 4. Sign-off

signoff is a tool that the project needs: it runs the benches at the typical, slow and fast
corners with fixed mismatch seeds and holds each figure to the specification. The limits are in
signoff/kabsar.limits.toml, a locked copy, and signoff/kabsar.toml adds the cells, the benches
and the project's own rows. The drawn comparator has its own configuration,
signoff/kabsar_comp.toml (kind analog), which includes the locked
signoff/kabsar_comp.limits.toml and runs DRC, LVS, extraction and the decision row on that cell
alone. The drawn DAC array has signoff/kabsar_dac.toml (kind analog), which includes
signoff/kabsar_dac.limits.toml, a limits file of the project's own that no lock holds yet, and
runs DRC, LVS, extraction and the row dac_dnl on the array alone. Only a last line of SIGNOFF
PASS is signed off. Every row, cell and
fault that is not built or not met yet stands in signoff/pending with its reason and best figure,
and the run then ends SIGNOFF OPEN. The list holds no row, cell or fault; it holds two targets of
the plan that are missed: the power at 1 kS/s in conventional mode (160.3 nW against 150 nW; the
datasheet, section 6.4) and the reference's energy of a tri-level conversion (5.7 pJ against
3.4 pJ), both of which the drawn arrays' wiring raised. All three configurations ended SIGNOFF PASS in the CI run on c17eea8,
and the signoff configurations run side by side (`make signoff`). The stretch rows gate nothing:
offset_cal_stretch is measured by comp_cal and sndr_stretch by model_sndr, and both are met.
The planted faults are, in signoff/kabsar.toml, tests/faults/dac_port_order.patch (row
sndr_nominal, the model's SNDR on the part without mismatch, through the model's
characterisation of the extracted array, which takes the schematic's port order; three runs
instead of the thirty of the sndr row), tests/faults/logic_trim_n_keep.patch (row logic_bench)
and tests/faults/logic_tri_stays_mid.patch (row logic_bench: in tri-level mode bit 1 stays on
vcm after its decision); in signoff/kabsar_comp.toml tests/faults/layout_trim_bit.patch (lvs)
and tests/faults/comp_tail_length.patch (row decision), which moved there from kabsar.toml so
that it runs beside the long runs rather than after them; and in signoff/kabsar_dac.toml
tests/faults/layout_dac_unit_bit.patch (lvs). Two more patches are
applied by hand to a copy, because as signoff faults they would rerun six long runs each:
tests/faults/psrr_supply_path.patch, which moves adc_psrr by 4 LSB (doc/failures.md, failure
14), and tests/faults/model_no_leakage.patch, which drops the model's leakage term. The latter
failed the row model_residue at fast before the preamplifier's tail cut, and no longer does on
this tree (0.14 LSB against 0.10), because the leakage it leaves out is now 0.34 nA; it stays
as a listed miss (doc/design_review.rst, R6-1). A post script of a deck is
given SIGNOFF_HEADER, but signoff writes that file only for command benches, so adc_dc's post
script takes the corner's model libraries from the run's own deck (run.sp) instead.

## 5. Tools

The project uses ngspice 45 with the PDK's PSP models, Icarus Verilog 13 through ngspice's
d_cosim and for the model and the controller's benches, Magic 8.3.629 for the layout,
OpenROAD-flow-scripts in $FLOW_HOME with OpenROAD 26Q2 and Yosys 0.69 for the controller,
signoff (which runs Magic, Netgen 1.5.321 and KLayout 0.30.8 for its layout checks), GNU make
and Python 3.11 with numpy, scipy, pytest and matplotlib (requirements.txt). doc/plot_layout.py needs the klayout Python module. The IHP SG13G2 PDK is expected under $PDK_ROOT.

## 6. Documents

doc/datasheet.md is the macro's datasheet. doc/design_review.rst holds the findings of the
design reviews and the run that shows each closed. doc/failures.md keeps each design failure
met so far with its cause and fix. doc/kabsar_comp_layout.png is the picture of the
comparator's layout in section 2.2, and doc/kabsar_spectrum.png, doc/kabsar_linearity.png and
doc/kabsar_offset.png are the datasheet's curves.
