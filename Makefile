# Diam build and benches

CORNER ?= tt_1v80_27c
CONFIG := signoff/diam.toml
BENCHES := chain thd tm_settle decay power_up gain offset psrr noise stb_oa stb_cmfb stb_fvf
MC_BENCHES := gain offset psrr
MC_CORNER := ss_1v62_0c
PYTHON ?= python3

COSIM := build/logic/diam_ctrl_cosim.vvp

.PHONY: all logic test sim mc signoff clean

all: logic

logic: $(COSIM)

$(COSIM): logic/diam_ctrl_cosim.sv logic/diam_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

test: logic
	$(PYTHON) -m pytest -q tests

# every bench at one corner, schematic, no mismatch
sim: logic
	@status=0; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

# the 40-run fixed-seed mismatch set at slow, 1.62 V, 0 C
mc: logic
	@status=0; for bench in $(MC_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(MC_CORNER) --samples 40 || status=1; \
	done; exit $$status

signoff: logic
	signoff run $(CONFIG)

clean:
	rm -rf build
