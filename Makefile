# ----------------------------------------------------------------------------
# Makefile: build and run the Kabsar benches
# ----------------------------------------------------------------------------

CONFIG  := signoff/kabsar.toml
CORNER  ?= typ
SIM     := signoff sim $(CONFIG)
IVERILOG ?= iverilog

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

build/bench/%.vvp: benches/%.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# ---- Benches at one corner (CORNER=typ|slow|fast)
BENCHES := comp_speed comp_noise comp_cal topsw_leak

.PHONY: $(BENCHES)
$(BENCHES): rtl
	$(SIM) $@ --corner $(CORNER)
