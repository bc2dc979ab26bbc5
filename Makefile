# Diam build and benches

CORNER ?= tt_1v80_27c
SHELL := /bin/bash
CONFIG := signoff/diam.toml
BENCHES := chain thd tm_settle decay power_up power_up_slow low_state atest gain offset psrr noise stb_oa stb_cmfb stb_fvf
MC_BENCHES := gain offset psrr
MC_CORNER := ss_1v62_0c
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS ?= 6

COSIM := build/logic/diam_ctrl_cosim.vvp
GDS := build/layout/diam_gm_core.gds
DRC_REPORT := build/layout/diam_gm_core_drc.lyrdb

# crossings: process, supply, temperature and resistor corner outside the locked four
CROSS_CONFIG := crossings/diam.toml
CROSS_BENCHES := noise thd gain stb_fvf stb_oa stb_cmfb atest power_up decay
CROSS_LOW := ss_1v62_0c_rl ss_1v62_0c_rh ss_1v62_70c_rl ss_1v62_70c_rh ff_1v62_0c_rl ff_1v62_0c_rh ff_1v62_70c_rl ff_1v62_70c_rh
commas = $(subst $(space),$(comma),$(strip $(1)))
comma := ,
space := $(subst x, ,x)
CROSS_HIGH := ss_1v98_0c_rl ss_1v98_0c_rh ss_1v98_70c_rl ss_1v98_70c_rh ff_1v98_0c_rl ff_1v98_0c_rh ff_1v98_70c_rl ff_1v98_70c_rh

TESTER_CONFIG := benches/tester/diam_tester.toml
DATASHEET_CONFIG := benches/datasheet/diam_datasheet.toml
DATASHEET_CORNER := tt_1v80_27c
VALUES := build/signoff/diam/spec/values.csv
MODEL_CORNERS := tt_1v80_27c ss_1v62_0c ff_1v98_70c ff_1v62_70c_rh

.PHONY: all logic gds layout test logic-test flow sim mc crossings precharge-pulldown noise-split signoff model tester datasheet clean

all: logic gds

logic: $(COSIM)

$(COSIM): logic/diam_ctrl_cosim.sv logic/diam_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# the drawn transconductor core
gds: $(GDS)

$(GDS): layout/diam_gm.py
	$(PYTHON_EXE) layout/diam_gm.py --png build/layout/diam_gm_core.png

# kit DRC on one thread, then the core's sign-off, then the chain on the extracted core
layout: $(GDS) logic
	rm -f $(DRC_REPORT)
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
		-rd input=$(CURDIR)/$(GDS) -rd top_cell=diam_gm_core -rd report=$(CURDIR)/$(DRC_REPORT) \
		-rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
	@test -f $(DRC_REPORT) || { echo "layout: no DRC report"; exit 1; }
	@count=$$(grep -c "<item>" $(DRC_REPORT)); echo "layout: $$count KLayout DRC markers"; test "$$count" -eq 0
	signoff run signoff/diam_gm.toml
	signoff sim $(CONFIG) chain --corner $(CORNER) --samples 0

test: logic
	$(PYTHON) -m pytest -q tests

# the logic's own testbench and reset test in Icarus, and its stock OpenROAD flow
logic-test:
	$(PYTHON) tests/logic/run.py --build build/logic/bench

flow:
	bash flow/diam_ctrl.sh

# every bench at one corner, schematic, no mismatch
sim: logic gds
	@status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

# the 40-run fixed-seed mismatch set at slow, 1.62 V, 0 C
mc: logic gds
	@status=0; for bench in $(MC_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(MC_CORNER) --samples 40 || status=1; \
	done; exit $$status

# every crossing once, and the mismatch set at the eight 1.62 V crossings; psrr runs one corner
# at a time, since signoff sim refuses it over several corners at once; misses do not stop it
crossings: logic gds
	rm -rf build/crossings
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/commit.txt
	-signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $(call commas,$(CROSS_LOW) $(CROSS_HIGH)) \
		--samples 0 -j $(JOBS) --out build/crossings/short
	-signoff sim $(CROSS_CONFIG) gain offset --corner $(call commas,$(CROSS_LOW)) \
		--samples 40 -j $(JOBS) --out build/crossings/mismatch
	-for corner in $(CROSS_LOW); do \
		signoff sim $(CROSS_CONFIG) psrr --corner $$corner --samples 40 -j $(JOBS) \
			--out build/crossings/psrr.$$corner; \
	done
	$(PYTHON) crossings/table.py build/crossings/short build/crossings/mismatch \
		build/crossings/psrr.* > doc/crossings.rst

# the precharge pull-down from both rails at the four corners; too long for CI on the landed
# buffer; its results go into the README, misses included
precharge-pulldown: logic gds
	-signoff sim benches/blocks/diam_blocks.toml precharge_pulldown --corner $(call commas,$(MODEL_CORNERS)) \
		--samples 0 -j 4 --out build/precharge_pulldown | tee build/precharge_pulldown.txt

# noise by device group and idle current by block at one corner, schematic core
noise-split: logic gds
	signoff sim benches/blocks/diam_blocks.toml noise_split idle_split --corner $(CORNER) --schematic \
		--samples 0 --out build/noise_split
	$(PYTHON) -m diam.noise_split build/noise_split/spec/noise_split/$(CORNER)/noise_density.raw 24

# the run's commit goes beside its reports, for the datasheet
signoff: logic gds
	mkdir -p build/signoff
	git describe --always --dirty > build/signoff/commit.txt
	signoff run $(CONFIG)
	signoff run signoff/diam_gm.toml

$(VALUES):
	$(MAKE) signoff

build/model/tt_1v80_27c.json:
	$(MAKE) model

# the model fitted at each corner from its block runs, parameters in build/model/CORNER.json
model: gds
	rm -rf build/model
	@status=0; for corner in $(MODEL_CORNERS); do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || status=1; \
		cp build/model/$$corner/spec/model/$$corner/model.json build/model/$$corner.json || status=1; \
	done; exit $$status

# production procedure in test mode at one corner; a failing figure fails the target
tester: logic gds
	rm -rf build/tester
	signoff sim $(TESTER_CONFIG) tester --corner $(CORNER) --samples 0 --out build/tester
	$(PYTHON) -m diam.tester sheet build/tester/spec/tester/$(CORNER) --corner $(CORNER) \
		| tee build/tester/sheet.txt; exit $${PIPESTATUS[0]}

# datasheet from the last sign-off's table, curves at the typical corner and the tester's sheet
datasheet: logic gds $(VALUES) build/model/tt_1v80_27c.json
	rm -rf build/datasheet
	signoff sim $(DATASHEET_CONFIG) gain_freq noise_density thd_level --corner $(DATASHEET_CORNER) \
		--samples 0 -j 3 --out build/datasheet
	-$(MAKE) tester CORNER=$(DATASHEET_CORNER)
	$(PYTHON) -m diam.datasheet --values $(VALUES) --curves build/datasheet/spec \
		--tester build/tester/sheet.txt --out doc/datasheet.md

clean:
	rm -rf build
