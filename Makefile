# quotameter build, tests and sign-off

CONFIG := signoff/quotameter.toml
CORNER ?= tt
BENCHES := sine dc wake pd bias int1_loop int2_loop noise clkgen quant cosim logic

.PHONY: all build test signoff pending clean $(addprefix sim-,$(BENCHES))

all: build

# compile the DVOE logic for d_cosim
build: build/dvoe_cosim.vvp

build/dvoe_cosim.vvp: rtl/dvoe_logic.sv rtl/dvoe_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/dvoe_logic.sv rtl/dvoe_cosim.sv

# unit tests of the measurement code and the logic testbench
test: build
	python3 -m pytest -q tests
	python3 scripts/logic_bench.py

# whole sign-off, every configuration
signoff: build
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# one testbench at one corner while designing: make sim-dc CORNER=slow
$(addprefix sim-,$(BENCHES)): sim-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build

# the whole 1024-code sine record at tt, outside CI (more than two hours of one thread)
sine-record: build
	signoff sim records/sine_record.toml sine --corner tt

# the second power-down cycle at every corner, outside CI (about 50 minutes of one thread a corner)
wake2-record: build
	signoff sim records/wake2_record.toml wake2 --corner $(CORNER)
