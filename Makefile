# posring: build, run and test. `make loop` runs the main job (the locked loop at the typical corner);
# `make test` passes the tests (what .ci/run calls). Both do their own set-up first (`make deps`).
SHELL := bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c
CORNER ?= tt_025C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/posring_cosim.so

.PHONY: deps cosim loop loop-full ring detector standby standby-corners relock-tt stops logic test own-tests signoff ring-sweep plots clean

# Set-up on a fresh machine: the tools this project calls, and the Python packages its scripts import.
deps:
	bash scripts/deps.sh

cosim: $(COSIM)
$(COSIM): $(wildcard rtl/*.sv rtl/*.svh benches/cosim/*)
	bash benches/cosim/build.sh

# The main job: the closed loop locked at N = 24 at the typical corner, by the specification's two runs
# (the settling run on the model's ring and divider, then ten periods in lock on transistors).
loop: deps cosim model
	signoff sim signoff/posring.toml loop --corner $(CORNER)

# The whole transistor loop of 2 us from the preset codes at the three corners (30 to 40 CPU-minutes each),
# not part of CI: the README records what it prints.
LOOP_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
loop-full: deps cosim
	for c in $(LOOP_CORNERS); do
	  signoff sim signoff/posring.toml loop_full --corner $$c --out build/signoff/loop_full/$$c
	done

ring detector standby logic: deps cosim
	signoff sim signoff/posring.toml $@ --corner $(CORNER)

# The standby bench at the three corners, one after another (schematic), not part of CI:
# notes/standby-corners.md records what it prints
STANDBY_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
standby-corners: deps cosim
	for c in $(STANDBY_CORNERS); do
	  signoff sim signoff/posring.toml standby --corner $$c --out build/signoff/standby/$$c
	done

# Relock from a nap at N = 24 on transistors at tt, not part of CI
relock-tt: deps cosim model
	signoff sim signoff/posring.toml relock_nap --corner tt_025C_1v80 --out build/signoff/relock_nap

# Starts and stops with injection off and the reference's return, at the three corners (review R13, R23):
# about 55 CPU-minutes, not part of CI
STOP_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
stops: deps
	for c in $(STOP_CORNERS); do for b in start_noinj stop_noinj refloss; do
	  signoff sim signoff/posring.toml $$b --corner $$c --out build/signoff/stops/$$c.$$b
	done; done

# The tests: the project's own checks beside sign-off, whole, on every configuration; then the open items.
# The own checks take a few minutes of one core, so they run while sign-off starts its simulations. Output
# is not grouped, so a run stopped at CI's time limit still shows how far sign-off got.
test: deps cosim model
	$(MAKE) --no-print-directory -j2 own-tests signoff

own-tests:
	bash tests/run.sh

signoff:
	signoff lock
	status=0
	for c in $(CONFIGS); do signoff run $$c || status=1; done
	echo "---- signoff/pending (open items) ----"
	cat signoff/pending
	exit $$status

# Every code of every band at a corner, recorded (review R2, R11): not part of CI.
ring-sweep: deps
	python3 scripts/ring_table.py $(CORNER)

plots: deps model
	python3 -m pip install --quiet matplotlib
	python3 scripts/plots.py

clean:
	rm -rf build
include benches/cosim/cosim.mk
include model/model.mk
