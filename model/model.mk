# posring: the C++ loop model around the Verilated logic, for the top Makefile to include
# (or make -f model/model.mk model). The binary is build/model/posring_model.

MODEL_BIN := build/model/posring_model
MODEL_RTL := $(filter-out rtl/posring_cosim%,$(wildcard rtl/*.sv))
MODEL_SRC := $(wildcard model/*.cpp)
MODEL_HDR := $(wildcard model/*.h)

.PHONY: model model-test

model: $(MODEL_BIN)

# no -march=native: gcc 12.2 miscompiles under it on some hosts
$(MODEL_BIN): $(MODEL_SRC) $(MODEL_HDR) $(MODEL_RTL) rtl/posring_enc_table.svh model/model.mk
	mkdir -p build/model
	verilator --cc --exe --build -j 2 -Wno-fatal -Irtl --top-module posring_ctrl \
		-Mdir build/model/obj -o posring_model \
		-CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" \
		$(MODEL_RTL) $(abspath $(MODEL_SRC))
	cp build/model/obj/posring_model $(MODEL_BIN)

model-test: $(MODEL_BIN)
	python3 model/tests/run.py
