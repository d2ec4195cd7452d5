# mk/meas.mk: the measurement tool kcmeas and its tests.
#   make meas        builds build/meas/kcmeas
#   make meas-test   builds and runs every test program tests/meas/test_*.cpp (each prints
#                    "N passed, M failed"); its own last line sums them the same way
# Each subcommand after the first six lives in a file of its own, meas/sub_NAME.cpp, and registers
# itself (meas/cli.h); every meas/*.cpp but kcmeas.cpp is part of the library the tests link.
# Paths are relative to the project root (include this from the top Makefile).

MEAS_CXX      ?= g++
MEAS_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
MEAS_BUILD    := build/meas
MEAS_LIB_SRC  := $(filter-out meas/kcmeas.cpp,$(sort $(wildcard meas/*.cpp)))
MEAS_LIB_HDR  := $(sort $(wildcard meas/*.h))
MEAS_LIB_OBJ  := $(patsubst meas/%.cpp,$(MEAS_BUILD)/obj/%.o,$(MEAS_LIB_SRC))
MEAS_TEST_SRC := $(sort $(wildcard tests/meas/test_*.cpp))
MEAS_TESTS    := $(patsubst tests/meas/%.cpp,$(MEAS_BUILD)/%,$(MEAS_TEST_SRC))

.PHONY: meas meas-test

meas: $(MEAS_BUILD)/kcmeas

$(MEAS_BUILD)/obj/%.o: meas/%.cpp $(MEAS_LIB_HDR)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -c $< -o $@

$(MEAS_BUILD)/kcmeas: meas/kcmeas.cpp $(MEAS_LIB_OBJ) $(MEAS_LIB_HDR)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) meas/kcmeas.cpp $(MEAS_LIB_OBJ) -o $@

$(MEAS_BUILD)/test_%: tests/meas/test_%.cpp tests/meas/testlib.h $(MEAS_LIB_OBJ) $(MEAS_LIB_HDR)
	@mkdir -p $(dir $@)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -Imeas -Itests/meas $< $(MEAS_LIB_OBJ) -o $@

meas-test: $(MEAS_BUILD)/kcmeas $(MEAS_TESTS)
	@p=0; f=0; rc=0; for t in $(MEAS_TESTS); do \
	  out=$$($$t --kcmeas $(MEAS_BUILD)/kcmeas); r=$$?; printf '%s\n' "$$out"; \
	  line=$$(printf '%s\n' "$$out" | grep -E '^[0-9]+ passed, [0-9]+ failed$$' | tail -n 1); \
	  if [ -z "$$line" ]; then echo "meas-test: $$t printed no closing line"; f=$$((f + 1)); rc=1; continue; fi; \
	  p=$$((p + $${line%% passed*})); n=$${line#*, }; n=$${n%% failed}; f=$$((f + n)); \
	  if [ $$r -ne 0 ] && [ $$n -eq 0 ]; then f=$$((f + 1)); fi; \
	  [ $$r -eq 0 ] || rc=1; done; \
	echo "$$p passed, $$f failed"; exit $$rc
