# posring: the logic's tests and its check inside ngspice, for the top Makefile to include
# (include benches/cosim/cosim.mk, after its `cosim` rule, which calls benches/cosim/build.sh).
#   make rtl-test     lint, synthesis check and the self-checking benches (tests/rtl/run.sh), ~15 s
#   make cosim-check  posring_cosim.so inside ngspice (tests/rtl/cosim_check.sp), about 2.5 minutes

COSIM ?= build/cosim/posring_cosim.so

.PHONY: rtl-test cosim-check

rtl-test:
	sh tests/rtl/run.sh

cosim-check: $(COSIM)
	python3 tests/rtl/cosim_check.py
