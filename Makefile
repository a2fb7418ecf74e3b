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

.PHONY: tia stab check test signoff pending venv

tia: venv
	$(SIGNOFF) sim $(CONFIG) tia --corner $(CORNER) $(at)

stab: venv
	$(SIGNOFF) sim $(CONFIG) stab --corner $(CORNER) $(at)

# ------------------------------------------------ checks
check: test signoff pending

test: venv
	$(PYTHON) -m pytest -q

signoff: venv
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

# ------------------------------------------------ python environment
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@
