PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt

RTL = rtl/lipari_ctrl.sv
COSIM = build/rtl/lipari_ctrl_cosim.vvp

.PHONY: all rtl layout layout-png test signoff check conversion short vex crossed mismatch clean

CROSSED_CONFIG = corners/lipari_crossed.toml
CROSSED_CORNERS ?= ss_hot_rclow ss_cold_rclow ff_hot_lowv ff_hot_rchigh ff_cold
CROSSED_BENCHES ?= qfe engen cnt ringstage arb core

all: rtl layout

rtl: $(COSIM)

$(COSIM): $(RTL) benches/lipari_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) benches/lipari_ctrl_cosim.sv

# the drawn core, and its LVS reference: the schematic without its wire estimates, which
# the extraction replaces
layout:
	$(PYTHON_EXE) layout/lipari_core.py
	mkdir -p build/lvs
	for cell in lipari_core lipari_ring lipari_arb lipari_cbuf; do \
	  grep -v '^C' spice/$$cell.spice > build/lvs/$$cell.spice; \
	done

layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py

test:
	$(PYTHON) -m pytest -q tests

# signoff's pool of cores: a command bench holds one core of it but may run two channel decks
# of about 1.5 GB each at once, so the pool is also held to one place for each 3.3 GB of memory
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemTotal/ { jobs = int($$2 / 3.3e6); \
	  print (jobs < 1 ? 1 : (jobs < cores ? jobs : cores)) }' /proc/meminfo)

signoff: rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config -j $(JOBS)"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

check: test signoff
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

conversion: rtl
	signoff sim signoff/lipari.toml conversion --corner $(CORNER)
	grep -h "lipari_result\|lsb_ps" build/signoff/lipari.sim.conversion/spec/conversion/$(CORNER)/post.log

# intervals below the range, at every corner
short: rtl
	signoff sim signoff/lipari.toml short --corner tt,ss_cold,ss_hot,ff_hot -j 4
	grep -h "lipari_result\|short" build/signoff/lipari.sim.short/spec/short/*/command.log

# codes against the SPAD's excess bias, at every corner
vex: rtl
	signoff sim signoff/lipari.toml conversion --corner tt,ss_cold,ss_hot,ff_hot --at vex=0.8,1.2,1.5 -j 6
	grep -H "lipari_result\|lsb_ps" build/signoff/lipari.sim.conversion/spec/conversion/*/post.log

# one bench at one crossed corner a run; a missed row is listed and the loop goes on
crossed:
	@mkdir -p build/crossed
	@for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    run=build/crossed/$$bench.$$corner; rm -f $$run.rows; \
	    echo "signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner"; \
	    signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner -j 1 --out $$run > $$run.log 2>&1 \
	      || echo "$$bench $$corner: signoff sim failed" > $$run.rows; \
	    grep -h "^$$bench $$corner:\|^row " $$run.log | tee -a $$run.rows; \
	  done; \
	done
	@echo "rows missed or failed:"
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  cat build/crossed/$$bench.$$corner.rows; done; done | grep "missed\|failed\|not met" || echo "none"

mismatch:
	signoff sim corners/lipari_mismatch.toml engen --corner ss_cold --samples 5 -j 1 --out build/mismatch/engen
	signoff sim corners/lipari_mismatch.toml qfe --corner ss_cold,ff_hot_lowv --samples 5 -j 1 --out build/mismatch/qfe
	grep -h "^engen_" build/mismatch/engen/spec/engen/*/run.log
	grep -h "^qfe_trip_v\|^qfe_det_low_ps" build/mismatch/qfe/spec/qfe/*/run.log

clean:
	rm -rf build spec
