PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt

RTL = rtl/lipari_ctrl.sv
COSIM = build/rtl/lipari_ctrl_cosim.vvp

.PHONY: all rtl layout layout-png test signoff check conversion clean

all: rtl layout

rtl: $(COSIM)

$(COSIM): $(RTL) benches/lipari_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) benches/lipari_ctrl_cosim.sv

layout:
	$(PYTHON_EXE) layout/lipari_core.py

layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff
	@echo "open rows (signoff/pending):"
	@cat signoff/pending

conversion: rtl
	signoff sim signoff/lipari.toml conv --corner $(CORNER)
	grep -h "lipari_code\|lipari_result" build/signoff/lipari.sim.conv/spec/conv/$(CORNER)/run.log \
	  build/signoff/lipari.sim.conv/spec/conv/$(CORNER)/post.log

clean:
	rm -rf build spec
