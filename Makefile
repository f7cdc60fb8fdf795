SIGNOFF ?= signoff
CONFIG  := signoff/consharm.toml
PYTHON  ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all build sar interp gmid logic sim test pytest signoff pending \
        detref lohd atten-ss detkick mixnoise startup-corners clean

all: build

# BUILD
build: sar

sar: build/sar/chm_sar

build/sar/chm_sar: rtl/chm_sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ $<

interp:
	$(PYTHON) spice/interp.py

gmid:
	$(PYTHON) gmid/gmid.py

# LOGIC
logic: build/logic/chm_sar_tb
	@cd build/logic && vvp -n chm_sar_tb | grep -E '^(FAIL|failures|unknown_outputs)'

build/logic/chm_sar_tb: rtl/chm_sar.sv tb/chm_sar_tb.sv
	@mkdir -p build/logic
	@iverilog -g2012 -o $@ rtl/chm_sar.sv tb/chm_sar_tb.sv

# CHAIN
sim: build
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

# TESTS
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# REVIEW RUNS
detref:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) detref --corner $$corner; done

lohd:
	$(SIGNOFF) sim $(CONFIG) lohd --corner tt

atten-ss:
	$(SIGNOFF) sim $(CONFIG) atten --corner ss_cold

detkick:
	$(SIGNOFF) sim $(CONFIG) detkick --corner tt

mixnoise:
	$(SIGNOFF) sim $(CONFIG) mixnoise --corner tt

startup-corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) startup --corner $$corner; done

clean:
	rm -rf build
