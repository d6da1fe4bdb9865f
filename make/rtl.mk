# Controller RTL, its d_cosim image and its Icarus benches

BUILD ?= build

RTL_SOURCES := rtl/nvtcam_pkg.sv rtl/nvtcam_first_match.sv rtl/nvtcam_good_sync.sv \
               rtl/nvtcam_ctrl_aon.sv rtl/nvtcam_ctrl_main.sv rtl/nvtcam_ctrl.sv
COSIM_SOURCES := benches/cosim/host_script.sv benches/cosim/macro_host.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: rtl rtl-test rtl-synth

rtl: $(BUILD)/macro_host.vvp $(BUILD)/wake_host.vvp $(BUILD)/update_host.vvp

# Images that d_cosim runs through simulation="ivlng", named in their sim_args
$(BUILD)/macro_host.vvp: $(RTL_SOURCES) $(COSIM_SOURCES) tests/cases/macro_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s macro_host -o $@ $(RTL_SOURCES) $(COSIM_SOURCES)

# Leaves reset asleep, wakes and searches
$(BUILD)/wake_host.vvp: $(RTL_SOURCES) $(COSIM_SOURCES) tests/cases/macro_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s macro_host -Pmacro_host.START_ASLEEP=1 -Pmacro_host.WAKE_RUN=1 -o $@ \
		$(RTL_SOURCES) $(COSIM_SOURCES)

# Rewrites one word and invalidates another in the stored table, then searches
$(BUILD)/update_host.vvp: $(RTL_SOURCES) $(COSIM_SOURCES) tests/cases/macro_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s macro_host -Pmacro_host.UPDATE_RUN=1 -o $@ $(RTL_SOURCES) $(COSIM_SOURCES)

$(BUILD)/ctrl_tb.vvp: $(RTL_SOURCES) tests/rtl/core_model.sv tests/rtl/ctrl_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -s ctrl_tb -o $@ $^

$(BUILD)/macro_host_tb.vvp: $(RTL_SOURCES) $(COSIM_SOURCES) tests/rtl/core_model.sv tests/rtl/macro_host_tb.sv tests/cases/macro_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s macro_host_tb -o $@ $(filter %.sv,$^)

$(BUILD)/wake_host_tb.vvp: $(RTL_SOURCES) $(COSIM_SOURCES) tests/rtl/core_model.sv tests/rtl/macro_host_tb.sv tests/cases/macro_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s macro_host_tb -Pmacro_host_tb.WAKE_RUN=1 -o $@ $(filter %.sv,$^)

$(BUILD)/update_host_tb.vvp: $(RTL_SOURCES) $(COSIM_SOURCES) tests/rtl/core_model.sv tests/rtl/macro_host_tb.sv tests/cases/macro_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s macro_host_tb -Pmacro_host_tb.UPDATE_RUN=1 -o $@ $(filter %.sv,$^)

# Run both benches and fail on any failure or unknown output; the figures come last
rtl-test: $(BUILD)/macro_host_tb.vvp $(BUILD)/wake_host_tb.vvp $(BUILD)/update_host_tb.vvp $(BUILD)/ctrl_tb.vvp
	vvp -n $(BUILD)/macro_host_tb.vvp | tee $(BUILD)/macro_host_tb.log
	grep -q '^macro_host_tb.search_errors = 0$$' $(BUILD)/macro_host_tb.log
	vvp -n $(BUILD)/wake_host_tb.vvp | tee $(BUILD)/wake_host_tb.log
	grep -q '^macro_host_tb.search_errors = 0$$' $(BUILD)/wake_host_tb.log
	grep -q '^macro_host_tb.command_errors = 0$$' $(BUILD)/wake_host_tb.log
	vvp -n $(BUILD)/update_host_tb.vvp | tee $(BUILD)/update_host_tb.log
	grep -q '^macro_host_tb.search_errors = 0$$' $(BUILD)/update_host_tb.log
	grep -q '^macro_host_tb.command_errors = 0$$' $(BUILD)/update_host_tb.log
	grep -q '^macro_host_tb.command_errors = 0$$' $(BUILD)/macro_host_tb.log
	vvp -n $(BUILD)/ctrl_tb.vvp | tee $(BUILD)/ctrl_tb.log
	grep -q '^logic.failures = 0$$' $(BUILD)/ctrl_tb.log
	grep -q '^logic.unknown_outputs = 0$$' $(BUILD)/ctrl_tb.log

# Check that Yosys reads the RTL, infers no latch and drives every output from a flip-flop.
# The always-on part is then synthesised alone, and its flip-flops must not grow,
# because each one leaks in sleep.
AON_FLOPS := 8

rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/rtl_synth.log -p "read_slang $(RTL_SOURCES); synth -top nvtcam_ctrl; select -assert-none t:\$$dlatch* t:\$$_DLATCH*; select -assert-none o:* %ci1 c:* %i t:\$$_DFF* %d; tee -q -o $(BUILD)/rtl_synth_ctrl.stat stat; design -reset; read_slang $(RTL_SOURCES) --top nvtcam_ctrl_aon; synth -top nvtcam_ctrl_aon; select -assert-max $(AON_FLOPS) t:\$$_DFF*; tee -q -o $(BUILD)/rtl_synth_aon.stat stat"
	@echo "rtl-synth: flip-flops $$(awk '/\$$_DFF/ {n += $$1} END {print n}' $(BUILD)/rtl_synth_ctrl.stat) in nvtcam_ctrl, $$(awk '/\$$_DFF/ {n += $$1} END {print n}' $(BUILD)/rtl_synth_aon.stat) of them always on"

# Images of the powercycle benches: the search train through a supply ramp, and a write
# with a supply cut in the pulse that the deck selects
POWER_SOURCES := benches/cosim/power_script.sv benches/cosim/power_host.sv

rtl: $(BUILD)/power_host.vvp $(BUILD)/powercut_host.vvp

$(BUILD)/power_host.vvp: $(RTL_SOURCES) $(POWER_SOURCES) tests/cases/power_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s power_host -o $@ $(RTL_SOURCES) $(POWER_SOURCES)

$(BUILD)/powercut_host.vvp: $(RTL_SOURCES) $(POWER_SOURCES) tests/cases/power_pattern.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) -I tests/cases -s power_host -Ppower_host.CUT_RUN=1 -o $@ $(RTL_SOURCES) $(POWER_SOURCES)
