# posring: build, run and test. `make loop` runs the main job (the locked loop at the typical corner);
# `make test` passes the tests (what .ci/run calls). Both do their own set-up first (`make deps`).
SHELL := bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c
CORNER ?= tt_025C_1v80
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/posring_cosim.so
PYTHON_EXE ?= python3
LAYOUTS := build/layout/posring_dco.gds

.PHONY: deps cosim layout loop loop-full ring ring-lsb ring-history detector detector-previous standby standby-corners relock-tt stops logic test own-tests signoff ring-extract ring-tables ring-pushing ring-bank-trial plots clean jitter-corners flow flow-png flow-power

# Set-up on a fresh machine: the tools this project calls, and the Python packages its scripts import.
deps:
	bash scripts/deps.sh

cosim: $(COSIM)

# The drawn blocks: each layout script writes its GDS (klayout.db, which $(PYTHON_EXE) has).
layout: $(LAYOUTS)
build/layout/%.gds: layout/%.py
	$(PYTHON_EXE) $<
$(COSIM): $(wildcard rtl/*.sv rtl/*.svh benches/cosim/*)
	bash benches/cosim/build.sh

# The main job: the closed loop locked at N = 24 at the typical corner, by the specification's two runs
# (the settling run on the model's ring and divider, then ten periods in lock on transistors).
loop: deps cosim model layout
	signoff sim signoff/posring.toml loop --corner $(CORNER)

# The whole transistor loop of 2 us from the preset codes at the three corners (30 to 40 CPU-minutes each),
# not part of CI: the README records what it prints.
LOOP_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
loop-full: deps cosim layout
	for c in $(LOOP_CORNERS); do
	  signoff sim signoff/posring.toml loop_full --corner $$c --out build/signoff/loop_full/$$c
	done

ring detector standby logic: deps cosim layout
	signoff sim signoff/posring.toml $@ --corner $(CORNER)

# The logic through the kit's stock OpenROAD flow (sky130hd, slow and fast corners) into build/flow, and
# the picture of its routed layout
flow:
	sh flow/run.sh

flow-png:
	$(PYTHON_EXE) flow/layout_png.py

# The logic's power from a locked stretch at N = 24 on the routed netlist of build/flow (make flow
# first), or of the flow run that FLOW_WORK names: the model's decisions replayed in Icarus, the
# switching read by OpenSTA (7_power.rpt)
FLOW_WORK ?= build/flow
flow-power: model
	sh flow/activity.sh $(FLOW_WORK)

# The detector's flip after a late and after an early decision at each corner's lock code (a detector
# bench run for the extracted ring, then about 8 CPU-minutes of flips a corner): not part of CI, and the
# note on the detector's previous decision records what it prints. PREVIOUS_ONLY= runs every test there.
PREVIOUS_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
PREVIOUS_ONLY ?= flips
detector-previous: deps layout
	for c in $(PREVIOUS_CORNERS); do
	  signoff sim signoff/posring.toml detector --corner $$c --samples 0 --out build/signoff/detector_$$c
	  python3 scripts/previous_decision.py $$c build/signoff/detector_$$c/spec/detector/$$c $(if $(PREVIOUS_ONLY),--only $(PREVIOUS_ONLY))
	done

# The tracking bank's unit steps at the lock codes of N = 12, 18 and 24 and every band's coarse weights in
# units against the bank's two sizing conditions (bench ring_lsb), at the three corners one after another
# and then over the five mismatch samples at tt, two at a time: about 54 CPU-minutes a run at tt beside
# other work (load about 11 on 8 cores). No row reads them, so they are not part of CI, and the README
# records what they print.
RING_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
ring-lsb: deps layout
	for c in $(RING_CORNERS); do
	  signoff sim signoff/posring.toml ring_lsb --corner $$c --out build/signoff/ring_lsb/$$c
	done
	signoff sim signoff/posring.toml ring_lsb -j 2 --corner tt_025C_1v80 --samples 5 --out build/signoff/ring_lsb/samples

# Band 4's carry into coarse rank 8 read three ways on the nominal ring and on mismatch samples 1 and 2
# (signoff takes no fewer than two); it fails when the readings differ by more than 0.02% of f.
ring-history: deps layout
	signoff sim signoff/posring.toml ring_history --corner tt_025C_1v80 --out build/signoff/ring_history/nominal
	signoff sim signoff/posring.toml ring_history --corner tt_025C_1v80 --samples 2 --out build/signoff/ring_history/samples

# The standby bench at the three corners, one after another, on the drawn ring's extraction: not part of
# CI, where it runs at tt alone, and notes/standby-corners.md records what it prints
STANDBY_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
standby-corners: deps cosim layout
	for c in $(STANDBY_CORNERS); do
	  signoff sim signoff/posring.toml standby --corner $$c --out build/signoff/standby/$$c
	done

# Relock from a nap at N = 24 on transistors at tt, not part of CI
relock-tt: deps cosim model layout
	signoff sim signoff/posring.toml relock_nap --corner tt_025C_1v80 --out build/signoff/relock_nap

# Starts and stops with injection off and the reference's return, at the three corners (review R13, R23):
# about 55 CPU-minutes, not part of CI
STOP_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
stops: deps layout
	for c in $(STOP_CORNERS); do for b in start_noinj stop_noinj refloss; do
	  signoff sim signoff/posring.toml $$b --corner $$c --out build/signoff/stops/$$c.$$b
	done; done

# The tests: the project's own checks beside sign-off, whole, on every configuration; then the open items.
# The own checks take a few minutes of one core, so they run while sign-off starts its simulations. Output
# is not grouped, so a run stopped at CI's time limit still shows how far sign-off got.
test: deps cosim model layout
	$(MAKE) --no-print-directory -j2 own-tests signoff

own-tests:
	bash tests/run.sh

# The configurations run side by side, so that the loop run of signoff/posring_range.toml does not wait
# for signoff/posring.toml to end.
signoff:
	signoff lock
	pids=""
	for c in $(CONFIGS); do signoff run $$c & pids="$$pids $$!"; done
	status=0
	for p in $$pids; do wait $$p || status=1; done
	echo "---- signoff/pending (open items) ----"
	cat signoff/pending
	exit $$status

# The model bench's noise runs and jitter estimate at ss and ff, where no row reads them: about 17
# CPU-minutes a corner, not part of CI
JITTER_CORNERS := ss_125C_1v71 ff_n40C_1v89
jitter-corners: deps model layout
	for c in $(JITTER_CORNERS); do
	  signoff sim signoff/posring.toml model_noise --corner $$c --out build/signoff/jitter/$$c
	done

# The specification's range at its extremes: every crossing of 1.71 and 1.89 V with -40 and 125 C at tt,
# ss and ff, each run by signoff sim at the process's characterisation corner with the supply and
# temperature set (make -j N runs N crossings side by side). Not part of CI: the datasheet records what
# they print.
CROSSINGS := $(foreach p,tt ss ff,$(foreach t,n40 125,$(foreach v,1v71 1v89,$(p)_$(t)C_$(v))))
crossing_corner = $(word $(if $(filter tt,$(1)),1,$(if $(filter ss,$(1)),2,3)),tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89)
crossing_at = --at temp=$(subst n,-,$(patsubst %C,%,$(word 2,$(subst _, ,$(1))))) --at vdd=$(subst v,.,$(word 3,$(subst _, ,$(1))))

# The band ends and every seam's overlap at each crossing (bench ring_ends): about 5 CPU-minutes each
RING_CROSSINGS := $(CROSSINGS:%=ring-crossing-%)
.PHONY: ring-crossings $(RING_CROSSINGS)
ring-crossings: $(RING_CROSSINGS)
	for c in $(CROSSINGS); do printf '%s: ' $$c; grep -h "^overlap_pct\|^fmin\|^fmax\|least overlap" build/signoff/ring_ends/$$c/spec/ring_ends/*/command.log | tr '\n' ' '; echo; done
$(RING_CROSSINGS): ring-crossing-%: deps layout
	signoff sim signoff/posring.toml ring_ends --corner $(call crossing_corner,$(word 1,$(subst _, ,$*))) $(call crossing_at,$*) --out build/signoff/ring_ends/$*

# The detector's threshold and flip at each crossing (bench detector, N = 12, 18 and 24): about 15
# CPU-minutes each
DETECTOR_CROSSINGS := $(CROSSINGS:%=detector-crossing-%)
.PHONY: detector-crossings $(DETECTOR_CROSSINGS)
detector-crossings: $(DETECTOR_CROSSINGS)
	for c in $(CROSSINGS); do printf '%s: ' $$c; grep -h "^threshold_ps\|LATE flips" build/signoff/detector_crossings/$$c/spec/detector/*/command.log | cut -c1-110 | tr '\n' ' '; echo; done
$(DETECTOR_CROSSINGS): detector-crossing-%: deps layout
	signoff sim signoff/posring.toml detector --corner $(call crossing_corner,$(word 1,$(subst _, ,$*))) $(call crossing_at,$*) --samples 0 --out build/signoff/detector_crossings/$*

# The loop bench at each crossing from N = 24 codes found there (scripts/spur_crossings.py): about 60
# CPU-minutes each, for the spur at every corner
SPUR_CROSSINGS := $(CROSSINGS:%=spur-crossing-%)
.PHONY: spur-crossings $(SPUR_CROSSINGS)
spur-crossings: $(SPUR_CROSSINGS)
	for c in $(CROSSINGS); do printf '%s: ' $$c; grep -h "^spur_dbc\|^locked\|^e_min\|^e_max" build/signoff/loop_crossings/$$c/spec/loop/*/command.log | tr '\n' ' '; echo; done
$(SPUR_CROSSINGS): spur-crossing-%: deps cosim model ring-extract
	python3 scripts/spur_crossings.py $*

# The drawn ring's C-only extraction, as signoff extracts it for the benches
RING_EXTRACTED := build/ring_ext/posring_dco.spice
ring-extract: deps layout
	signoff extract signoff/posring_dco.toml posring_dco --out build/ring_ext/run --to build/ring_ext

# The drawn ring's tuning tables, data/ring_CORNER.csv, every 32nd fine word of every band at the three
# corners on its extraction (about 12 CPU-minutes a corner), for the tuning curves: not part of CI, and no
# row reads them. TABLE_ARGS "--step 8" or "" measures more words (review R2, R11).
TABLE_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
TABLE_ARGS ?= --no-full --step 32 --no-refine
ring-tables: ring-extract
	for c in $(TABLE_CORNERS); do
	  python3 scripts/ring_table.py $$c --netlist $(abspath $(RING_EXTRACTED)) $(TABLE_ARGS) --procs 1 --work $(abspath build/ring_table/$$c)
	done

# Supply pushing of the drawn ring at each corner's N = 24 preset code, in %/V (the datasheet): about 2
# CPU-minutes a corner on its extraction, not part of CI
ring-pushing: ring-extract
	python3 scripts/ring_pushing.py --netlist $(RING_EXTRACTED)

# The tracking bank's size against the coarse ranks at ss, ff and tt on the drawn ring's extraction, for
# option B as drawn and option A on an edited copy (notes/ring-tracking-bank.md): 185 CPU-minutes (110
# minutes of wall on three ngspice processes), not part of CI
ring-bank-trial: ring-extract
	python3 scripts/ring_bank_trial.py --netlist $(abspath $(RING_EXTRACTED)) --work $(abspath build/ring_bank_trial)

# The README's plots under data/. The lock plots take run B of the loop bench from the sign-off run under
# SIGNOFF_BUILD (the README's from a clean clone's CI run: SIGNOFF_BUILD=CLONE/build), or from the
# signoff output folder that SIGNOFF_RUN names (a signoff sim --out folder, say).
SIGNOFF_BUILD ?= build
SIGNOFF_RUN ?= $(SIGNOFF_BUILD)/signoff/posring
plots: deps model
	python3 -m pip install --quiet matplotlib
	python3 scripts/plots.py --signoff-run $(SIGNOFF_RUN)

clean:
	rm -rf build
include benches/cosim/cosim.mk
include model/model.mk
