# PATHS FROM THE REPOSITORY ROOT
RTL_SOURCES     := rtl/adc_controller.sv rtl/adc_cosim.sv
RTL_COSIM_DIR   := build/cosim
RTL_COSIM_LIB   := $(RTL_COSIM_DIR)/adc_cosim.so
RTL_TEST_DIR    := build/rtl_test
RTL_SMOKE_DIR   := build/cosim_smoke
RTL_TESTBENCH   := tests/rtl/tb_adc_controller.sv
RTL_SMOKE_DECK  := tests/cases/cosim_smoke.sp

.PHONY: cosim test-rtl cosim-smoke lint-rtl

# COSIM LIBRARY
# vlnggen names its output after the first argument ending in .v, so the
# wrapper is given through a .v link. Verilator parses it as SystemVerilog.
cosim: $(RTL_COSIM_LIB)

$(RTL_COSIM_LIB): $(RTL_SOURCES)
	rm -rf $(RTL_COSIM_DIR)
	mkdir -p $(RTL_COSIM_DIR)
	ln -s ../../rtl/adc_cosim.sv $(RTL_COSIM_DIR)/adc_cosim.v
	cd $(RTL_COSIM_DIR) && ngspice vlnggen -- --top-module adc_cosim \
		adc_cosim.v ../../rtl/adc_controller.sv > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(RTL_COSIM_DIR)/vlnggen.log; exit 1; }

# CONTROLLER TESTBENCH
test-rtl:
	mkdir -p $(RTL_TEST_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(RTL_TEST_DIR)/tb_adc_controller.vvp \
		$(RTL_TESTBENCH) rtl/adc_controller.sv
	cd $(RTL_TEST_DIR) && vvp -n tb_adc_controller.vvp | tee tb_adc_controller.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_TEST_DIR)/tb_adc_controller.log

# COSIM SMOKE RUN
cosim-smoke: $(RTL_COSIM_LIB)
	mkdir -p $(RTL_SMOKE_DIR)
	ngspice -b $(RTL_SMOKE_DECK) > $(RTL_SMOKE_DIR)/cosim_smoke.log 2>&1 || \
		{ tail -30 $(RTL_SMOKE_DIR)/cosim_smoke.log; exit 1; }
	grep -E '^smoke' $(RTL_SMOKE_DIR)/cosim_smoke.log
	grep -q '^smoke passed$$' $(RTL_SMOKE_DIR)/cosim_smoke.log

# LINT AND SYNTHESIS CHECK
lint-rtl:
	verilator --lint-only -Wall --top-module adc_cosim $(RTL_SOURCES)
	yosys -q -p 'read_slang rtl/adc_controller.sv; synth -top adc_controller; select -assert-none t:$$*latch* t:$$_DLATCH* t:$$_SR_*'
