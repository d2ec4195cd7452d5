# mk/meas.mk: the measurement tool kcmeas and its tests.
#   make meas        builds build/meas/kcmeas
#   make meas-test   builds and runs the tests (last line "N passed, M failed")
# Paths are relative to the project root (include this from the top Makefile,
# or run `make -f mk/meas.mk meas` there).

MEAS_CXX      ?= g++
MEAS_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
MEAS_BUILD    := build/meas
MEAS_LIB_SRC  := meas/wave.cpp meas/figures.cpp
MEAS_LIB_HDR  := meas/wave.h meas/figures.h
MEAS_LIB_OBJ  := $(patsubst meas/%.cpp,$(MEAS_BUILD)/obj/%.o,$(MEAS_LIB_SRC))

.PHONY: meas meas-test

meas: $(MEAS_BUILD)/kcmeas

$(MEAS_BUILD)/obj/%.o: meas/%.cpp $(MEAS_LIB_HDR)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -c $< -o $@

$(MEAS_BUILD)/kcmeas: meas/kcmeas.cpp $(MEAS_LIB_OBJ) $(MEAS_LIB_HDR)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) meas/kcmeas.cpp $(MEAS_LIB_OBJ) -o $@

$(MEAS_BUILD)/test_meas: tests/meas/test_meas.cpp $(MEAS_LIB_OBJ) $(MEAS_LIB_HDR)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -Imeas tests/meas/test_meas.cpp $(MEAS_LIB_OBJ) -o $@

meas-test: $(MEAS_BUILD)/kcmeas $(MEAS_BUILD)/test_meas
	$(MEAS_BUILD)/test_meas --kcmeas $(MEAS_BUILD)/kcmeas
