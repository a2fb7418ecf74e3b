# ----------------------------------------------------------------------------
# Makefile  PURA benches, tests and sign-off
# ----------------------------------------------------------------------------

SIGNOFF ?= signoff
CONFIG  := signoff/pura.toml
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# ------------------------------------------------ bench conditions
RANGE  ?= lo hi
COIL   ?= 0.5,0.9
CORNER ?= tt

range_hi = $(subst $(space),$(comma),$(strip $(subst lo,0,$(subst hi,1,$(RANGE)))))
space   := $(subst ,, )
comma   := ,
at       = --at range_hi=$(range_hi) --at lcoil=$(COIL) \
           $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: tia stab model datasheet gds core picture crossings mismatch check test signoff pending venv ctl ctl-transistors

# The rows' verdicts are for signoff run, so a missed row does not stop these
# targets. They fail when a run crashed, lost a figure or found the reference dead.
tia: gds
	$(SIGNOFF) sim $(CONFIG) tia ac --corner $(CORNER) $(at) --out build/bench/tia || true
	$(PYTHON) -m pura.figures build/bench/tia tia ac

stab: gds
	$(SIGNOFF) sim $(CONFIG) stab --corner $(CORNER) $(at) --out build/bench/stab || true
	$(PYTHON) -m pura.figures build/bench/stab stab

# ------------------------------------------------ model and datasheet
model: gds
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/bench/model || true
	$(PYTHON) -m pura.blocks --summary build/bench/model

datasheet: gds
	$(PYTHON) -m pura.datasheet

# ------------------------------------------------ drawn blocks
DRAWN := pura_core pura_bias pura_rout pura_det pura_top

gds: venv ctl
	@mkdir -p build/gds build/lef
	$(PYTHON) layout/core.py build/gds/pura_core.gds
	$(PYTHON) layout/bias.py build/gds/pura_bias.gds
	$(PYTHON) layout/rout.py build/gds/pura_rout.gds
	$(PYTHON) layout/det.py build/gds/pura_det.gds
	cp $(CTL_RUN)/6_final.gds build/gds/pura_ctl.gds
	$(PYTHON) layout/pura.py build/gds/pura.gds --lef build/lef/pura.lef

# ------------------------------------------------ controller
# The flow runs once, from scratch, whenever the RTL or its settings change;
# the command benches read that run's final database.
CTL_RUN   := build/ctl/results/sky130hd/pura_ctl/base
CTL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
# The flow's make runs without this one's flags, so a bench condition such as
# CORNER=ss on the command line cannot reach ORFS's variables.
CTL_FLOW  := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
             DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/ctl FLOW_VARIANT=base NUM_CORES=2

ctl: build/ctl/ctl_cosim.vvp build/ctl/ctl_xspice.inc

$(CTL_RUN)/6_final.odb: rtl/pura_ctl.sv flow/config.mk flow/constraint.sdc flow/pdn.tcl flow/io.tcl
	rm -rf build/ctl
	@mkdir -p build/ctl
	@echo "== OpenROAD flow of pura_ctl, log in build/ctl/flow.log"
	@/usr/bin/time -f "flow_s = %e" -o build/ctl/flow_time $(CTL_FLOW) > build/ctl/flow.log 2>&1 \
	  || { tail -20 build/ctl/flow.log; exit 1; }
	@cat build/ctl/flow_time

build/ctl/pura_ctl.spice: $(CTL_RUN)/6_final.odb flow/write_netlist.tcl pura/ctl_netlist.py
	CTL_RUN=$(CTL_RUN) CTL_OUT=build/ctl openroad -no_init -exit flow/write_netlist.tcl > build/ctl/write_netlist.log 2>&1
	python3 -m pura.ctl_netlist build/ctl/pura_ctl_power.v $(CTL_RUN)/6_final.v $(CTL_RUN)/6_final.spef build/ctl

build/ctl/ctl_cosim.vvp: build/ctl/pura_ctl.spice benches/ctl_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I build/ctl -s ctl_cosim -o $@ \
	  $(CTL_CELLS)/primitives.v $(CTL_CELLS)/sky130_fd_sc_hd.v $(CTL_RUN)/6_final.v benches/ctl_cosim.v

build/ctl/ctl_xspice.inc: build/ctl/pura_ctl.spice pura/ctl_xspice.py pura/ctl_netlist.py benches/ctl_event.inc
	python3 -m pura.ctl_xspice build/ctl/pura_ctl_power.v $@

core: gds
	@status=0; for config in $(DRAWN); do \
	  echo "== signoff run signoff/$$config.toml"; \
	  $(SIGNOFF) run signoff/$$config.toml || status=1; \
	done; exit $$status

picture: gds
	@mkdir -p doc/img
	$(PYTHON) layout/core.py build/gds/pura_core.gds --png doc/img/pura_core.png
	$(PYTHON) layout/pura.py build/gds/pura.gds --lef build/lef/pura.lef --png doc/img/pura.png

# ------------------------------------------------ runs outside CI
crossings: gds
	$(PYTHON) -m pura.crossings

# The controller's final netlist alone on the kit's transistors at ss, about
# half an hour of CPU
ctl-transistors: gds
	$(SIGNOFF) sim $(CONFIG) ctl_tran --corner ss --out build/bench/ctl_tran

mismatch: gds
	$(PYTHON) -m pura.mismatch

# ------------------------------------------------ checks
check: test gds signoff pending

test: venv
	$(PYTHON) -m pytest -q

# signoff records no commit, so each run's folder gets one, with the model
# and post-step files that differed from it, for the datasheet.
signoff: venv
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  head=$$(git rev-parse HEAD); \
	  changed=$$(git status --porcelain --untracked-files=all -- pura benches/model | cut -c4-); \
	  $(SIGNOFF) run $$config || status=1; \
	  out=build/signoff/$$(basename $$config .toml); \
	  if [ -d $$out ]; then \
	    { echo "commit $$head"; for path in $$changed; do echo "uncommitted $$path"; done; } > $$out/commit; \
	  fi; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@test -f signoff/pending
	@items=$$(grep -v -e '^\s*#' -e '^\s*$$' signoff/pending); echo "$${items:-none}"

# ------------------------------------------------ python environment
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@
