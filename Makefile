# NVTCAM build and test

BUILD := build

.PHONY: all
all: $(BUILD)/mtj.osdi

$(BUILD)/mtj.osdi: va/mtj.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@
