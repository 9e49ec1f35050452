# ============================================================================
# Makefile    views, tests and sign-off of oshprim
# ============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/ptat_bias.toml

.PHONY: all views check-rings test clean

all: views
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------
views: $(VENV)/done
	$(PYTHON) -m oshprim.views --out build
	signoff extract $(CONFIG)

RINGED := guard_ring pnp_array resistor_array resistor_pair mim_tile mim_tile_2x2 mirror mirror_nmos \
          ptat_bias_pmos ptat_bias_load ptat_bias_nmos

check-rings: $(VENV)/done
	@for cell in $(RINGED); do \
	    echo "$$cell:"; \
	    $(PYTHON) -m oshprim.checks.guard_ring build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: views
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory check-rings
	signoff run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
