# ---------------------------------------------------------------------------
# Makefile : tables, benches, tests and sign-off of ardsample
# ---------------------------------------------------------------------------
SHELL   := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON  ?= python3
CONFIG  := signoff/ardsample.toml
JOBS    ?= 8
OUT     := build/signoff

.PHONY: loop check test signoff tables ring drift startup behavioural clean

# ---------------------------------------------------------------------------
# Main job: the closed transistor loop at typical
# ---------------------------------------------------------------------------
loop:
	signoff sim $(CONFIG) loop --corner tt --out $(OUT)/loop_tt
	$(PYTHON) benches/plot_lock.py $(OUT)/loop_tt/spec/loop/tt/lock.csv doc/plots/lock_tt.png

behavioural:
	$(PYTHON) benches/loop.py --corner tt --stand-in all

# ---------------------------------------------------------------------------
# Block benches at typical, while designing
# ---------------------------------------------------------------------------
ring drift startup:
	signoff sim $(CONFIG) $@ --corner tt --out $(OUT)/$@_tt

tables:
	$(PYTHON) sizing/sweep.py

# ---------------------------------------------------------------------------
# What CI runs
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log

check: test signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
