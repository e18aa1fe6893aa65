# Verilator build of the trim loop alone, stepped by the offset bench
STEPPER_DIR ?= build/stepper
STEPPER_RTL := rtl/trim_vote.sv rtl/trim_loop.sv

.PHONY: stepper
stepper: $(STEPPER_DIR)/trim_stepper

$(STEPPER_DIR)/trim_stepper: $(STEPPER_RTL) benches/offset/stepper.cpp benches/offset/stepper.mk
	mkdir -p $(STEPPER_DIR)
	@echo "trim stepper: Verilator build of about 10 CPU seconds starts now"
	$(VERILATOR) --cc --exe --build -j 2 -Wno-fatal --top-module trim_loop \
		--Mdir $(STEPPER_DIR)/obj -o ../trim_stepper \
		-CFLAGS -O2 $(STEPPER_RTL) $(abspath benches/offset/stepper.cpp)
