# Gain register for the chain testbench

BUILD := ../build/logic
SOURCES := gain_register.sv gain_register_cosim.sv

.PHONY: all clean

all: $(BUILD)/gain_register.vvp

# Compile the d_cosim wrapper as the only top module
$(BUILD)/gain_register.vvp: $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s gain_register_cosim -o $@ $(SOURCES)

clean:
	rm -f $(BUILD)/gain_register.vvp
