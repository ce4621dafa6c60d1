# ----------------------------------------------------------------------------
# model.mk  Verilator build of the URBOS model
# ----------------------------------------------------------------------------
VERILATOR ?= verilator
MODEL     := build/model/urbos_sha_model
MODEL_SRC := model/urbos_sha.sv model/harness.cpp

# Included ahead of the first rule of a makefile, this file would take the
# default goal, so the goal is handed back afterwards.
model_goal := $(.DEFAULT_GOAL)

.PHONY: model

model: $(MODEL)

# The module is named after the model, not its file, so DECLFILENAME is off.
$(MODEL): $(MODEL_SRC) model/model.mk
	@mkdir -p build/model/obj
	$(VERILATOR) --cc --exe --build -O2 -j 2 -Wall -Wno-DECLFILENAME \
	  --top-module urbos_sha_model --Mdir build/model/obj \
	  -CFLAGS -O2 -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	  -o urbos_sha_model $(MODEL_SRC)
	cp build/model/obj/urbos_sha_model $@

.DEFAULT_GOAL := $(model_goal)
