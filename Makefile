# filadder: build, tests and sign-off

SIGNOFF_CONFIG := signoff/filadder.toml
BENCH ?= adc_fast
CORNER ?= tt
PYTHON ?= python3
COSIM := build/cosim/sar_cosim.so
RTL := rtl/sar_cosim.sv rtl/sar_logic.sv

.PHONY: all cosim layout test pytest rtl-test logic model flow conversion sim signoff check clean division crossings gain

all: cosim layout

# logic for ngspice's d_cosim, through Verilator
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	cd build/cosim && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o \
		_obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a -pthread -lpthread -latomic -o sar_cosim.so

# the ladder core, drawn by its script, with its wiring resistance against the budget
layout: build/layout/m2m_ladder.gds

build/layout/m2m_ladder.gds: layout/m2m_ladder.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/m2m_ladder.tcl
	test -f $@

# python measurement scripts
pytest:
	$(PYTHON) -m pytest -q tests

# directed simulation of the SAR logic in Icarus
rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sar_logic_tb rtl/sar_logic.sv tests/rtl/sar_logic_tb.sv
	vvp -n build/rtl/sar_logic_tb | tee build/rtl/sar_logic_tb.log
	grep -q ' 0 failed' build/rtl/sar_logic_tb.log

test: pytest rtl-test

# the logic bench around the noise-free model, and the reset test, in Icarus
logic:
	$(PYTHON) -m filadder.logic_bench

# the model on a list of inputs: make model PARAMS=build/params.txt INPUTS=build/inputs.txt SEED=3
SEED ?= 1
model:
	$(PYTHON) -m filadder.model_sim $(PARAMS) $(INPUTS) --seed $(SEED)

# the logic through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run.py

# the eight DC inputs in fast mode at the typical corner
conversion: cosim layout
	signoff sim $(SIGNOFF_CONFIG) adc_fast --corner tt

# one bench at one corner: make sim BENCH=dac_settle CORNER=slow
sim: cosim layout
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim layout
	signoff run $(SIGNOFF_CONFIG)
	signoff run signoff/m2m_ladder.toml

check: test signoff

clean:
	rm -rf build

# a ten-section M-2M divider of identical units at the three corners, saturated and triode
TRIODE_UNIT := $(shell sed -n '/^\.subckt m2m_unit/,/^\.ends/s/.* w=\([0-9.]*\) l=\([0-9.]*\) .*/\1\/\2/p' cells/m2m_ladder.spice)
division:
	mkdir -p build/division
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/division/.spiceinit
	cd build/division && for corner in tt slow fast; do \
		sed 's/MC_MM_SWITCH=1/MC_MM_SWITCH=0/' ../../tests/fixtures/signoff_header_$${corner}_sample_1.spice > header.spice; \
		ngspice -b ../../tests/cases/m2m_division.sp 2>&1 | grep '^ratio_' > saturated.txt; \
		ngspice -b ../../tests/cases/m2m_division_triode.sp 2>&1 | grep '^ratio_' > triode.txt; \
		test $$(wc -l < saturated.txt) -eq 10 && test $$(wc -l < triode.txt) -eq 10 || exit 1; \
		echo "$$corner: leg current over its binary share, saturated 48/2 nfet_01v8 | triode $(TRIODE_UNIT) nfet_01v8_lvt"; \
		paste saturated.txt triode.txt | awk '{printf "  bit %s  %9.5f  %9.5f\n", substr($$1, 7), $$3, $$6}'; \
	done | tee division.log

# each block's shortest bench once at the crossings of the ranges, recorded in doc/crossings.md
CROSSING_BENCHES := ladder_dnl dac_settle loops dac_balance comparator_noise comparator_offset
CROSSING_JOBS ?= 4
CROSSING_CORNERS := slow_cold_high fast_hot_low ss_passives_low ff_passives_high
crossings: cosim layout
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo "signoff sim crossings/filadder.toml $$bench --corner $$corner --samples 2 -j 1 --out build/crossings/$$bench@$$corner > build/crossings/$$bench@$$corner.log 2>&1; cp build/crossings/$$bench@$$corner.log build/crossings/$$bench@$$corner/sim.log"; \
	done; done | xargs -P $(CROSSING_JOBS) -I{} sh -c '{}'
	$(PYTHON) -m scripts.crossings_table $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)@$(corner)))

# the gain error over the ten mismatch samples at each corner, recorded in doc/gain_error.md
JOBS ?= 4
gain: cosim layout
	rm -rf build/gain
	for corner in tt slow fast; do \
		signoff sim $(SIGNOFF_CONFIG) ladder_dnl --corner $$corner --samples 10 -j $(JOBS) --out build/gain/$$corner || true; \
	done
	$(PYTHON) -m scripts.gain_table build/gain/tt build/gain/slow build/gain/fast
