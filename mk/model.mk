# mk/model.mk: the C++ model kcsim around the Verilated logic, and its tests.
#   make model-build   build/kcsim (the model's command line) and build/model/test_model
#   make model-test    runs the model's unit tests, last line "N passed, M failed"
# The fit target `make model CORNER=...` (block benches -> build/model/fit.txt) is written in this file by the
# fit's owner; the rules below are the model's.
# The logic: the Verilated C++ model of kc_logic that mk/logic.mk builds (`make logic-vl`, its variables
# LOGIC_VL_LIB, LOGIC_VL_CXXFLAGS, LOGIC_VL_LIBS: logic/README.md "For the C++ model"); mk/logic.mk is
# included before this file.
# Paths are relative to the project root (include this from the top Makefile).

MODEL_CXX      ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_BUILD    := build/model
MODEL_LIB_SRC  := $(filter-out model/kcsim.cpp,$(sort $(wildcard model/*.cpp)))
MODEL_HDR      := $(sort $(wildcard model/*.h))
MODEL_LIB_OBJ  := $(patsubst model/%.cpp,$(MODEL_BUILD)/obj/%.o,$(MODEL_LIB_SRC))
MODEL_INC      := -Imodel $(subst -I,-isystem ,$(LOGIC_VL_CXXFLAGS))

.PHONY: model-build model-test

model-build: build/kcsim $(MODEL_BUILD)/test_model

$(MODEL_BUILD)/obj/%.o: model/%.cpp $(MODEL_HDR) $(LOGIC_VL_LIB)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INC) -c $< -o $@

build/kcsim: model/kcsim.cpp $(MODEL_LIB_OBJ) $(LOGIC_VL_LIB) $(MODEL_HDR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INC) model/kcsim.cpp $(MODEL_LIB_OBJ) $(LOGIC_VL_LIBS) -o $@

$(MODEL_BUILD)/test_model: tests/model/test_model.cpp $(MODEL_LIB_OBJ) $(LOGIC_VL_LIB) $(MODEL_HDR)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_INC) tests/model/test_model.cpp $(MODEL_LIB_OBJ) $(LOGIC_VL_LIBS) -o $@

model-test: $(MODEL_BUILD)/test_model build/kcsim
	$(MODEL_BUILD)/test_model --cases tests/cases/model --kcsim build/kcsim

# The noise part's tests (model/noise.h, model/spur.h; the noise helper's rule): known-answer tests of the
# loop's transfer, the noise sources, the jitter integral, Welch spectra and spurs. They link no logic.
#   make model-noise-test   builds and runs build/model/test_noise, last line "N passed, M failed"
MODEL_NOISE_OBJ := $(addprefix $(MODEL_BUILD)/obj/,noise.o noise_series.o spur.o table.o linear.o fit.o)

.PHONY: model-noise-test

$(MODEL_BUILD)/test_noise: tests/model/test_noise.cpp $(MODEL_NOISE_OBJ) $(MODEL_HDR)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel tests/model/test_noise.cpp $(MODEL_NOISE_OBJ) -o $@

model-noise-test: $(MODEL_BUILD)/test_noise
	$(MODEL_BUILD)/test_noise --cases tests/cases/model
