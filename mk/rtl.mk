RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   := build/rtl
RTL_TOP     := nukspur_logic

.PHONY: rtl rtl-test rtl-lint rtl-synth

# D_COSIM IMAGE
rtl: $(RTL_BUILD)/nukspur_logic.vvp

$(RTL_BUILD)/nukspur_logic.vvp: rtl/cosim/nukspur_logic_cosim.v $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s nukspur_logic_cosim -o $@ $^

# ICARUS BENCH
# vvp -N turns the bench's $stop into exit status 1. The last line is checked as well.
$(RTL_BUILD)/tb_logic.vvp: tests/rtl/tb_logic.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s tb_logic -o $@ $^

rtl-test: $(RTL_BUILD)/tb_logic.vvp
	vvp -N $< > $(RTL_BUILD)/tb_logic.log || { cat $(RTL_BUILD)/tb_logic.log; exit 1; }
	grep -v '^FAIL' $(RTL_BUILD)/tb_logic.log | tail -n 1
	tail -n 1 $(RTL_BUILD)/tb_logic.log | grep -q '^[0-9]* passed, 0 failed$$'

# LINT AND SYNTHESIS
rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES) --top $(RTL_TOP); synth -top $(RTL_TOP); select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*; tee -o $(RTL_BUILD)/synth_stat.txt stat"
