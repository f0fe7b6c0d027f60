# ----------------------------------------------------------------------------
# Makefile: build and run the Kabsar benches
# ----------------------------------------------------------------------------

CONFIG   := signoff/kabsar.toml
CORNER   ?= typ
SIM      := signoff sim $(CONFIG)
IVERILOG ?= iverilog
PYTHON   ?= python3
PYTHON_EXE ?= python3

# ---- Main job
# The whole circuit calibrates and converts eight DC inputs at the typical corner.
.PHONY: all
all: adc_dc

# ---- Python packages of the measurement code
PYREADY := build/python.ready
$(PYREADY): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r $<
	@touch $@

# ---- Logic for d_cosim
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall
RTL_VVP  := build/rtl/kabsar_ctrl_cosim.vvp
RTL_TB   := build/rtl/kabsar_ctrl_tb.vvp

.PHONY: rtl rtl-test
rtl: $(RTL_VVP)

# d_cosim needs exactly one top module in the vvp file
$(RTL_VVP): rtl/kabsar_ctrl_cosim.sv rtl/kabsar_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVFLAGS) -s kabsar_ctrl_cosim -o $@ $^

$(RTL_TB): tests/rtl/kabsar_ctrl_tb.sv rtl/kabsar_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVFLAGS) -s kabsar_ctrl_tb -o $@ $^

# -N makes the testbench's $stop on a failure exit non-zero
rtl-test: $(RTL_TB)
	$(VVP) -N $<

# The comparator bench's search holds the controller, so both are one d_cosim instance.
SEARCH_VVP := build/bench/offset_search.vvp
$(SEARCH_VVP): benches/offset_search.sv rtl/kabsar_ctrl_cosim.sv rtl/kabsar_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVFLAGS) -s offset_search -o $@ $^

# ---- Comparator and DAC layouts
# layout/kabsar_comp.tcl and layout/kabsar_dac.tcl place the kit's Magic device
# generators; the top cells and the generated device cells go to build/layout.
# Magic exits 0 even when a script stops on an error, so the log must end with
# the script's own last line.
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout/kabsar_comp.mag
DAC_LAYOUT := build/layout/kabsar_dac.mag
DAC_MERGED := build/extracted/kabsar_dac_merged.spice

.PHONY: layout layout-png
layout: $(LAYOUT) $(DAC_LAYOUT) $(DAC_MERGED)

$(LAYOUT): layout/kabsar_comp.tcl
	rm -rf build/layout && mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep -q '^kabsar_comp: layout written' build/layout.log || { cat build/layout.log; echo "layout: the script did not finish"; exit 1; }
	@! grep -q 'Error' build/layout.log || { cat build/layout.log; echo "layout: Magic reported an error"; exit 1; }

# The comparator's rule empties build/layout, so the array is drawn after it.
$(DAC_LAYOUT): layout/kabsar_dac.tcl $(LAYOUT)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout_dac.log 2>&1 || { cat build/layout_dac.log; exit 1; }
	@grep -q '^kabsar_dac: layout written' build/layout_dac.log || { cat build/layout_dac.log; echo "layout: the script did not finish"; exit 1; }
	@! grep -q 'Error' build/layout_dac.log || { cat build/layout_dac.log; echo "layout: Magic reported an error"; exit 1; }

# The netlist of the drawn array that kabsar.toml simulates: signoff's extraction
# with each bottom plate's units merged into one cap_cmim (spice/gen_dac.py).
$(DAC_MERGED): $(DAC_LAYOUT) spice/kabsar_dac.spice spice/gen_dac.py
	signoff extract signoff/kabsar_dac.toml kabsar_dac
	$(PYTHON) spice/gen_dac.py --merge build/extracted/kabsar_dac.spice $@

# The datasheet's pictures of the layouts, from the GDS that signoff extract writes
layout-png: $(LAYOUT) $(DAC_LAYOUT)
	signoff extract signoff/kabsar_comp.toml kabsar_comp
	$(PYTHON_EXE) doc/plot_layout.py build/extracted/kabsar_comp.gds doc/kabsar_comp_layout.png
	signoff extract signoff/kabsar_dac.toml kabsar_dac
	$(PYTHON_EXE) doc/plot_layout.py build/extracted/kabsar_dac.gds doc/kabsar_dac_layout.png --size 560 600

# ---- Real-number model
# The benches compile the model with the controller in their own run folders;
# this target only checks that the sources build.
MODEL_VVP := build/model/kabsar_model_tb.vvp
.PHONY: model
model: $(MODEL_VVP)

$(MODEL_VVP): model/kabsar_model_tb.sv model/kabsar_model.sv rtl/kabsar_ctrl.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) $(IVFLAGS) -s kabsar_model_tb -o $@ $^

# ---- Benches at one corner (CORNER=typ|slow|fast)
BENCHES := adc_dc adc_tri adc_rate adc_psrr adc_reset comp_cal comp_drift comp_noise comp_speed dac_settle topsw_leak \
           model_sndr logic_tb logic_reset logic_flow

.PHONY: $(BENCHES)
$(BENCHES): rtl $(SEARCH_VVP) $(PYREADY) $(LAYOUT)
	$(SIM) $@ --corner $(CORNER)

# ---- Datasheet curves
# Spectrum of the worst model_sndr run, DNL and INL of the model on its
# parameters, and the comparator offsets of comp_cal, all from the last
# signoff run of signoff/kabsar.toml (make signoff, or .ci/run).
.PHONY: plots
plots: $(PYREADY)
	$(PYTHON) doc/plot_model.py build/signoff/kabsar/spec

# ---- Leakage of the open top-plate switch at every corner
.PHONY: topsw-leak
topsw-leak:
	for corner in typ slow fast; do $(SIM) topsw_leak --corner $$corner || exit 1; done

# ---- Crossings of the specification's ranges
# Each crossing runs in its own folder, which is kept. A failed run is
# recorded and the table is still written, and then fails the target.
CROSS_CONFIG   := signoff/crossings/kabsar_crossings.toml
CROSSINGS      := ss_hot ff_hot_low ff_cold sf_cold fs_cold ss_bcs ff_wcs
CROSS_BENCHES  := comp_speed comp_cal comp_noise topsw_leak dac_settle
CROSS_SAMPLES  := 5
CROSS_JOBS     ?= 2
CROSS_OUT      := build/crossings

.PHONY: crossings crossings-table
crossings: rtl $(SEARCH_VVP) $(PYREADY) $(LAYOUT)
	rm -rf $(CROSS_OUT) && mkdir -p $(CROSS_OUT)
	git rev-parse --short HEAD >$(CROSS_OUT)/commit
	git status --porcelain --untracked-files=no >$(CROSS_OUT)/changes
	for corner in $(CROSSINGS); do \
	    signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $$corner --samples $(CROSS_SAMPLES) \
	        -j $(CROSS_JOBS) --out $(CROSS_OUT)/$$corner >$(CROSS_OUT)/$$corner.log 2>&1; \
	    echo $$? >$(CROSS_OUT)/$$corner.rc; \
	done
	$(MAKE) --no-print-directory crossings-table

crossings-table: $(PYREADY)
	$(PYTHON) benches/crossings_table.py $(CROSS_OUT) doc/crossings.md --crossings $(CROSSINGS) \
	    --command "make crossings"

# ---- DAC netlist
spice/kabsar_dac.spice: spice/gen_dac.py
	$(PYTHON) $< $@

# ---- Tests and sign-off
# signoff run ends with its verdict; only SIGNOFF PASS is signed off.
.PHONY: test pytest signoff
test: pytest rtl-test signoff

pytest: $(PYREADY)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed
# once all have finished.
signoff: rtl $(SEARCH_VVP) $(PYREADY) $(LAYOUT) $(DAC_LAYOUT) $(DAC_MERGED)
	@mkdir -p build/verdicts && rm -f build/verdicts/*
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config >build/verdicts/$$name.log 2>&1; echo $$? >build/verdicts/$$name.rc; } & \
	done; wait
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    cat build/verdicts/$$name.log; \
	    [ "$$(cat build/verdicts/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff: $$config did not pass"; status=1; }; \
	done; exit $$status
