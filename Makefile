# filadder: build, tests and sign-off

SIGNOFF_CONFIG := signoff/filadder.toml
BENCH ?= adc_fast
CORNER ?= tt
PYTHON ?= python3
COSIM := build/cosim/sar_cosim.so
RTL := rtl/sar_cosim.sv rtl/sar_logic.sv

.PHONY: all cosim test pytest rtl-test conversion sim signoff check clean division

all: cosim

# logic for ngspice's d_cosim, through Verilator
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	cd build/cosim && g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o \
		_obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a -pthread -lpthread -latomic -o sar_cosim.so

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

# the eight DC inputs in fast mode at the typical corner
conversion: cosim
	signoff sim $(SIGNOFF_CONFIG) adc_fast --corner tt

# one bench at one corner: make sim BENCH=dac_settle CORNER=slow
sim: cosim
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim
	signoff run $(SIGNOFF_CONFIG)

check: test signoff

clean:
	rm -rf build

# the M-2M divider of identical units at the three corners, against binary ratios
division:
	mkdir -p build/division
	for corner in tt slow fast; do \
		sed 's/MC_MM_SWITCH=1/MC_MM_SWITCH=0/' tests/fixtures/signoff_header_$${corner}_sample_1.spice > build/division/header.spice; \
		echo "corner $$corner"; \
		ngspice -b tests/cases/m2m_division.sp 2>&1 | grep ' = '; \
	done | tee build/division/division.log
