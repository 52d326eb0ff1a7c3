# Arquel top-level Makefile. Other fragments live in mk/*.mk (included at the end).
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

PYTHON ?= python3
VENV := .venv
VENV_STAMP := $(VENV)/.stamp

.PHONY: all lna test clean-venv
all: test

# Reinstall only when requirements.txt or pyproject.toml change.
$(VENV_STAMP): requirements.txt pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q -e .
	touch $@

$(VENV): $(VENV_STAMP)

lna: $(VENV_STAMP)
	$(VENV)/bin/arquel handcalc designs/lna_nc

test: $(VENV_STAMP)
	$(VENV)/bin/pytest -q tests

clean-venv:
	rm -rf $(VENV)

-include mk/*.mk
