# Controller RTL targets

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   := build/rtl
COSIM_VVP   := $(RTL_BUILD)/cosal_ctrl_cosim.vvp
SMOKE_VVP   := $(RTL_BUILD)/ctrl_smoke_tb.vvp

.PHONY: rtl lint ctrl-smoke

# Compile the controller for ngspice d_cosim
rtl: $(COSIM_VVP)

$(COSIM_VVP): model/cosal_ctrl_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Lint in Verilator and Icarus, then synthesise in Yosys
lint:
	@mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module cosal_ctrl $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module cosal_ctrl_cosim model/cosal_ctrl_cosim.sv $(RTL_SOURCES)
	iverilog -g2012 -Wall -o /dev/null $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log \
	    -p "read_slang $(RTL_SOURCES); synth -top cosal_ctrl; tee -o $(RTL_BUILD)/synth_stat.txt stat"
	@grep -E '^ +[0-9]+ +cells' $(RTL_BUILD)/synth_stat.txt

# Run the smoke testbench, then judge its log: every check must run, and a
# failed check passes only if benches/logic.py lists it as a known miss.
# The RTL carries no timescale and inherits the testbench one, which Icarus
# reports under -Wall, so that warning alone is turned off.
ctrl-smoke: $(SMOKE_VVP)
	vvp -n $< | tee $(RTL_BUILD)/ctrl_smoke.log
	python3 benches/logic.py --smoke $(RTL_BUILD)/ctrl_smoke.log

$(SMOKE_VVP): tb/ctrl_smoke_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^
