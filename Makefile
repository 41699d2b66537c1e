PYTHON ?= python3
CORNER ?= tt

RTL = rtl/lipari_ctrl.sv
COSIM = build/rtl/lipari_ctrl_cosim.vvp

.PHONY: all rtl test signoff check conversion short vex clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL) benches/lipari_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) benches/lipari_ctrl_cosim.sv

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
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
	grep -h "lipari_result\|short_" build/signoff/lipari.sim.short/spec/short/*/post.log

# codes against the SPAD's excess bias, at every corner
vex: rtl
	signoff sim signoff/lipari.toml conversion --corner tt,ss_cold,ss_hot,ff_hot --at vex=0.8,1.2,1.5 -j 6
	grep -H "lipari_result\|lsb_ps" build/signoff/lipari.sim.conversion/spec/conversion/*/post.log

clean:
	rm -rf build spec
