# Verilator harness: ustro_logic RTL, bring-up firmware and lane plant
VERILATOR ?= verilator
HARNESS_DIR ?= build/harness
HARNESS_RTL ?= $(filter %_pkg.sv,$(wildcard rtl/*.sv)) $(filter-out %_pkg.sv,$(wildcard rtl/*.sv))
HARNESS_SOURCES := benches/harness/main.cpp benches/harness/plant.cpp
HARNESS_HEADERS := benches/harness/plant.h fw/ustro_fw.h fw/ustro_regs.h
FW_CFLAGS := -std=c11 -Wall -Wextra -Werror -O2

.PHONY: harness
harness: $(HARNESS_DIR)/ustro_harness

$(HARNESS_DIR)/ustro_fw.o: fw/ustro_fw.c fw/ustro_fw.h fw/ustro_regs.h
	mkdir -p $(HARNESS_DIR)
	gcc $(FW_CFLAGS) -c $< -o $@

$(HARNESS_DIR)/ustro_harness: $(HARNESS_RTL) $(HARNESS_SOURCES) $(HARNESS_HEADERS) $(HARNESS_DIR)/ustro_fw.o benches/harness/harness.mk
	@echo "logic harness: Verilator build of about 20 CPU seconds starts now"
	$(VERILATOR) --cc --exe --build -j 2 --no-skip-identical -Wno-fatal --top-module ustro_logic \
		--Mdir $(HARNESS_DIR)/obj -o ../ustro_harness \
		-CFLAGS "-O2 -I$(abspath benches/harness) -I$(abspath fw)" \
		$(HARNESS_RTL) $(abspath $(HARNESS_SOURCES) $(HARNESS_DIR)/ustro_fw.o)
