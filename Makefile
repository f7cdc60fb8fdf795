SIGNOFF ?= signoff
CONFIG  := signoff/consharm.toml
PYTHON  ?= python3
CORNERS := tt ss_cold ff_hot

.PHONY: all build sar interp gmid layout layout-png logic sim test pytest signoff pending \
        detref detrefm lohd atten-ss atten-corners detkick mixnoise startup-corners loband lodrift lobudget lopoles lolevel lofilt level level8 lopath lopath8 uhf band-corners \
        chain-crossings crossings cal-mismatch strobe-phase compression datasheet flow clean

all: build

# BUILD
build: sar layout

sar: build/sar/chm_sar

build/sar/chm_sar: rtl/chm_sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ $<

interp:
	$(PYTHON) spice/interp.py

gmid:
	$(PYTHON) gmid/gmid.py

# LAYOUT
layout:
	$(PYTHON) layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/chm_core.gds doc/chm_core.png

# LOGIC
logic: build/logic/chm_sar_tb
	@cd build/logic && vvp -n chm_sar_tb | grep -E '^(FAIL|failures|unknown_outputs)'

build/logic/chm_sar_tb: rtl/chm_sar.sv tb/chm_sar_tb.sv
	@mkdir -p build/logic
	@iverilog -g2012 -o $@ rtl/chm_sar.sv tb/chm_sar_tb.sv

flow:
	flow/run.sh

# CHAIN
sim: build
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at vdd=1.8

# TESTS
test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The core's own run is short and starts beside the whole IP's, and its log follows.
signoff: build
	@mkdir -p build
	@$(SIGNOFF) run signoff/consharm_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	  $(SIGNOFF) run $(CONFIG); whole=$$?; \
	  wait $$core; own=$$?; \
	  cat build/signoff_core.log; \
	  test $$whole -eq 0 && test $$own -eq 0

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# REVIEW RUNS
detref:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) detref --corner $$corner; done

detrefm:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) detrefm --corner $$corner --out build/sim/detrefm_$$corner; done

lohd:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) lohd --corner $$corner; done

atten-ss:
	$(SIGNOFF) sim $(CONFIG) atten --corner ss_cold

atten-corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) atten --corner $$corner; done

loband:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) loband --corner $$corner; done

lodrift:
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) lodrift --corner $$corner --at vdd=1.71,1.8,1.89; \
	  $(SIGNOFF) sim $(CONFIG) lodrift --corner $$corner --at temp=-40,27,85; \
	done

detkick:
	$(SIGNOFF) sim $(CONFIG) detkick --corner tt

mixnoise:
	$(SIGNOFF) sim $(CONFIG) mixnoise --corner tt

startup-corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) startup --corner $$corner; done

# CROSSINGS
# Each block's shortest bench at slow and cold, at fast and hot on the lowest supply, and
# with the passives against the transistors. Two simulations run at once; every result line
# is gathered in build/crossings/results.txt.
CROSS_CONFIG  := crossings/consharm_crossings.toml
CROSS_BENCHES := atten detref lohd comp startup mixer loband
CROSS_POINTS  := ss_cold ff_hot:vdd=1.71 ss_rc_low ff_rc_high

crossings: build
	@mkdir -p build/crossings
	@for point in $(CROSS_POINTS); do for bench in $(CROSS_BENCHES); do echo $$bench $$point; done; done | \
	  xargs -P 2 -n 2 sh -c 'corner=$${1%%:*}; at=$${1#*:}; tag=$$0.$$(echo $$1 | tr ":=" "__"); \
	    if [ "$$at" = "$$1" ]; then extra=""; else extra="--at $$at"; fi; \
	    $(SIGNOFF) sim $(CROSS_CONFIG) $$0 --corner $$corner $$extra --out build/crossings/$$tag \
	      > build/crossings/$$tag.log 2>&1 || echo "$$0 $$1: failed" >> build/crossings/$$tag.log'
	@grep -h -E "^[a-z0-9_]+ [a-z_]+( vdd=[0-9.]+)?: |failed" build/crossings/*.log | sort > build/crossings/results.txt
	@cat build/crossings/results.txt

cal-mismatch: build
	$(SIGNOFF) sim $(CROSS_CONFIG) calmis --corner tt --samples 30 -j 3 --out build/cal-mismatch

# STROBE PHASE
# calamp at ss, 1.89 V, -40 C with the SAR clock moved over one LO period, and calbuf (the
# SAR's outputs through kit buffers, 10 ps step) there and at tt, and detripple there.
strobe-phase: build
	$(SIGNOFF) sim $(CONFIG) calamp --corner ss_cold --at vdd=1.89 --at clk_phase=0,45,90,135,180,225,270,315 -j 4 --out build/strobe-phase/calamp
	$(SIGNOFF) sim $(CROSS_CONFIG) calbuf --corner ss_cold --at vdd=1.89 --at clk_phase=280 --out build/strobe-phase/calbuf_ss_cold
	$(SIGNOFF) sim $(CROSS_CONFIG) calbuf --corner tt --at vdd=1.8 --at clk_phase=280 --out build/strobe-phase/calbuf_tt
	$(SIGNOFF) sim $(CONFIG) detripple --corner ss_cold --at vdd=1.89 --out build/strobe-phase/detripple

chain-crossings: build
	$(SIGNOFF) sim $(CONFIG) chain --corner ff_hot --at vdd=1.71
	$(SIGNOFF) sim $(CONFIG) chain --corner ss_cold --at vdd=1.89

# COMPRESSION
# Input P1dB and blocker desensitization at tt, at the code that the SAR lands on there.
compression: build
	$(SIGNOFF) sim $(CONFIG) compression --corner tt --out build/compression

# DATASHEET
# The model's sweeps at the three corners on two workers, then the plots in doc/. The plots
# need matplotlib.
datasheet: build
	@mkdir -p build/datasheet
	@git diff --quiet HEAD -- model benches spice layout || { echo "datasheet: commit the model, benches and circuits first" >&2; exit 1; }
	@git rev-parse --short HEAD > build/datasheet/revision
	@for corner in $(CORNERS); do echo $$corner; done | \
	  xargs -P 2 -I CORNER sh -c '$(SIGNOFF) sim $(CONFIG) datasheet --corner CORNER --out build/datasheet/CORNER \
	    > build/datasheet/CORNER.log 2>&1 || { echo "datasheet CORNER: failed, see build/datasheet/CORNER.log"; exit 1; }'
	$(PYTHON) -m model.plots build/datasheet doc

clean:
	rm -rf build

# LO LEVEL BUDGET
# The best ladders behind the interpolator into the gate load, at the top band's edges.
LOBUDGET_BENCHES := lobudget lobudget3 lobudget3h

lobudget:
	@for bench in $(LOBUDGET_BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner ; done; done

lopoles:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) lopoles --corner $$corner; done

# The level set by interpolator segments driven from the phases by kit gates, at tt
lolevel:
	$(PYTHON) benches/lolevel.py
	$(SIGNOFF) sim $(CONFIG) lolevel --corner tt

# The banded LO filter at the three corners, and its levels at the two supply crossings
lofilt:
	for corner in $(CORNERS); do for bench in lofilt lofilthd; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done
	$(SIGNOFF) sim $(CONFIG) lofilt --corner ff_hot --at vdd=1.71
	$(SIGNOFF) sim $(CONFIG) lofilt --corner ss_cold --at vdd=1.89

# The 7-bit level ladder in the interpolator against today's interpolator, at the three corners
level:
	$(PYTHON) spice/level.py
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) level --corner $$corner --out build/sim/level_$$corner; done

# The 8-bit level ladder in the interpolator against today's interpolator, at the three corners
level8:
	$(PYTHON) spice/level.py --bits 8
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) level8 --corner $$corner --out build/sim/level8_$$corner; done

# The level ladder and the banded filter together, at the three corners and both crossings
lopath:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) lopath --corner $$corner || exit 1; done
	$(SIGNOFF) sim $(CONFIG) lopath --corner ff_hot --at vdd=1.71
	$(SIGNOFF) sim $(CONFIG) lopath --corner ss_cold --at vdd=1.89

uhf:
	$(SIGNOFF) sim $(CONFIG) uhf --corner tt

band-corners:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) bandcorners --corner $$corner || exit 1; done

# The 8-bit level ladder and the banded filter together, at the three corners and both crossings
lopath8:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) lopath8 --corner $$corner --out build/sim/lopath8_$$corner || exit 1; done
	$(SIGNOFF) sim $(CONFIG) lopath8 --corner ff_hot --at vdd=1.71 --out build/sim/lopath8_ff_hot_1v71
	$(SIGNOFF) sim $(CONFIG) lopath8 --corner ss_cold --at vdd=1.89 --out build/sim/lopath8_ss_cold_1v89
