RTL_SOURCES := rtl/controller.sv rtl/controller_cosim.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: controller

controller: $(BUILD)/rtl/controller.so

# vlnggen names its library after the first .v file that it is given, so the
# wrapper goes in under that name. Verilator reads .v as SystemVerilog.
$(BUILD)/rtl/controller.so: $(RTL_SOURCES)
	rm -rf $(BUILD)/rtl
	mkdir -p $(BUILD)/rtl
	cp rtl/controller_cosim.sv $(BUILD)/rtl/controller.v
	cd $(BUILD)/rtl && ngspice -b $(VLNGGEN) -- --top-module controller_cosim controller.v $(abspath rtl/controller.sv) < /dev/null > vlnggen.log 2>&1
	test -f $@
