RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BUILD   := build/rtl
RTL_TOP     := nukspur_logic
RTL_BENCHES := tb_logic tb_control tb_core_match

.PHONY: rtl rtl-test rtl-lint rtl-synth

# D_COSIM IMAGE
rtl: $(RTL_BUILD)/nukspur_logic.vvp

$(RTL_BUILD)/nukspur_logic.vvp: rtl/cosim/nukspur_logic_cosim.v $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s nukspur_logic_cosim -o $@ $^

# ICARUS BENCHES
# Each bench must end on its count line, or the target fails. Its failed
# cases are listed and judged by the sign-off's logic rows, not here.
$(RTL_BUILD)/tb_%.vvp: tests/rtl/tb_%.sv $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s tb_$* -o $@ $^

rtl-test: $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp) $(RTL_BUILD)/tb_reset.vvp
	python3 scripts/rescale_table.py --check
	for bench in $(RTL_BENCHES); do \
	  vvp -N $(RTL_BUILD)/$$bench.vvp > $(RTL_BUILD)/$$bench.log; \
	  grep '^FAIL' $(RTL_BUILD)/$$bench.log || true; \
	  printf '%s: ' $$bench; tail -n 1 $(RTL_BUILD)/$$bench.log; \
	  tail -n 1 $(RTL_BUILD)/$$bench.log | grep -q '^[0-9]* passed, [0-9]* failed$$' || exit 1; \
	done
	vvp -N $(RTL_BUILD)/tb_reset.vvp > $(RTL_BUILD)/tb_reset.log
	tail -n 1 $(RTL_BUILD)/tb_reset.log
	tail -n 1 $(RTL_BUILD)/tb_reset.log | grep -q '^unknown_outputs = [0-9]*$$'

# LINT AND SYNTHESIS
rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module nukspur_core $(RTL_SOURCES)

# The delay cells of the lock detector stay black boxes, for the flow to fill with kit cells.
rtl-synth: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES) --top $(RTL_TOP) --blackboxed-module nukspur_delay_cell; synth -top $(RTL_TOP); select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*; tee -o $(RTL_BUILD)/synth_stat.txt stat"
