# ---------------------------------------------------------------------------
# Makefile : tables, benches, tests and sign-off of ardsample
# ---------------------------------------------------------------------------
SHELL   := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON  ?= python3
CONFIG  := signoff/ardsample.toml
JOBS    ?= $(shell nproc)
OUT     := build/signoff

.PHONY: deps loop check test signoff tables ring drift startup spine prescaler behavioural logic clean

# ---------------------------------------------------------------------------
# Python packages the benches and tests import
# ---------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

# ---------------------------------------------------------------------------
# Main job: the closed transistor loop at typical
# ---------------------------------------------------------------------------
# A missed row or a failed bench does not stop the plot. signoff sim's own lines say
# which rows were met and which were missed, and they are repeated at the end.
loop: deps
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt --out $(OUT)/loop_tt 2>&1 | tee build/loop_tt.log || true
	$(PYTHON) benches/plot_lock.py $(OUT)/loop_tt/spec/loop/tt/lock.csv doc/plots/lock_tt.png \
	    --label "tt, schematic" || echo "no lock trace to plot"
	@echo "---- rows of the loop bench at tt ----"
	@grep -E '^row ' build/loop_tt.log || echo "the loop bench gave no row"

behavioural:
	$(PYTHON) benches/loop.py --corner tt --stand-in all

# ---------------------------------------------------------------------------
# Block benches at typical, while designing
# ---------------------------------------------------------------------------
ring drift startup spine prescaler: deps
	signoff sim $(CONFIG) $@ --corner tt --out $(OUT)/$@_tt

# The logic's Verilator bench and its Icarus reset test
logic:
	signoff sim $(CONFIG) logic --out $(OUT)/logic
	signoff sim $(CONFIG) reset --out $(OUT)/reset

tables:
	$(PYTHON) sizing/sweep.py

# ---------------------------------------------------------------------------
# What CI runs
# ---------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	mkdir -p build
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log

check: test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
