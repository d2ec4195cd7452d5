# mk/logic.mk: the kiloclock-fracn logic (registers, sequencer, band search, lock detector, gain
# calibration, modulator path).
#   make logic            d_cosim library build/logic/kc_logic.so (through ngspice vlnggen)
#   make logic-vl         Verilated C++ model of kc_logic for the C++ model (build/logic/vlcc/)
#   make logic-test       self-checking Verilator bench (tests/logic), prints "N passed, M failed"
#   make logic-path-test  builds the d_cosim library from a copy in a folder with capital letters
#   make cosim-smoke      ngspice deck benches/cosim: d_cosim runs the library, m/d vs the bench
#   make logic-synth      yosys synthesis check (read_slang; cell count; fails on error or latch)
#   make logic-lint       verilator --lint-only -Wall on the design (fails on any warning)
# Can be included from the top Makefile (paths are relative to this file's parent).

LOGIC_MK    := $(abspath $(lastword $(MAKEFILE_LIST)))
LOGIC_ROOT  := $(abspath $(dir $(LOGIC_MK))/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
# Every module but the top, then the top (kc_logic.sv) last.
LOGIC_MODS  := kc_icg kc_add kc_sync kc_oe kc_capr kc_regs kc_mash11 kc_segq kc_requant kc_divmon kc_seq kc_band kc_lockdet kc_gaincal
LOGIC_SV    := $(foreach m,$(LOGIC_MODS),$(LOGIC_ROOT)/logic/$(m).sv) $(LOGIC_ROOT)/logic/kc_logic.sv
VERILATOR   ?= verilator
NGSPICE     ?= ngspice
YOSYS       ?= yosys
NG_SCRIPTS  ?= /usr/local/share/ngspice/scripts

.PHONY: logic logic-vl logic-test logic-path-test cosim-smoke logic-synth logic-lint

logic: $(LOGIC_BUILD)/kc_logic.so

# The d_cosim library, built by ngspice's vlnggen in folder $(1) from the sources in folder $(2).
# vlnggen's shim (verilator_shim.cpp) packs each d_cosim bit with an int "1 << bit": for a port
# wider than 31 bits (dout is 42) that shift overflows (docs/failures/vlnggen-shim-int-shift.md).
# We build with a copy of the shim whose shifts are 64-bit; vlnggen finds it first through
# $sourcepath, set in the build folder's .spiceinit. ngspice lowercases every word of
# `set sourcepath = ( ... )`, so an absolute path with a capital letter would no longer name the
# copy: the entry is "./shim", relative to the folder vlnggen runs in (all lowercase; vlnggen then
# passes -I../shim to the compiler, relative to its object folder). The sources are linked into
# the build folder and named relatively for the same reason. vlnggen names the library after the
# first "*.v" argument, so kc_logic.sv is linked as kc_logic.v (parsed as SystemVerilog by
# --default-language); the library is kc_logic.so. The log must show the copy was compiled.
define logic_so_recipe
	rm -rf $(1) && mkdir -p $(1)/shim/ngspice
	sed -e 's/(1 << (msb - index))/((uint64_t)1 << (msb - index))/g' \
	    -e 's/(1 << i)/((uint64_t)1 << i)/g' \
	    $(NG_SCRIPTS)/src/verilator_shim.cpp > $(1)/shim/verilator_shim.cpp
	! grep -n '(1 <<' $(1)/shim/verilator_shim.cpp
	cp $(NG_SCRIPTS)/src/verilator_main.cpp $(1)/shim/
	cp $(NG_SCRIPTS)/src/ngspice/*.h $(1)/shim/ngspice/
	for m in $(LOGIC_MODS); do ln -sf $(2)/$$m.sv $(1)/$$m.sv; done
	ln -sf $(2)/kc_logic.sv $(1)/kc_logic.v
	printf 'set num_threads=1\nset sourcepath = ( ./shim $$sourcepath )\n' > $(1)/.spiceinit
	cd $(1) && $(NGSPICE) vlnggen -- --default-language 1800-2017 --x-initial-edge --top-module kc_logic \
	    kc_logic.v $(foreach m,$(LOGIC_MODS),$(m).sv) > vlnggen.log 2>&1
	grep -q '\./shim/verilator_shim\.cpp' $(1)/vlnggen.log || { tail -20 $(1)/vlnggen.log; echo "vlnggen did not use the 64-bit shim"; exit 1; }
	test -f $(1)/kc_logic.so || { tail -20 $(1)/vlnggen.log; echo "vlnggen made no kc_logic.so"; exit 1; }
endef

$(LOGIC_BUILD)/kc_logic.so: $(LOGIC_SV) $(LOGIC_MK)
	$(call logic_so_recipe,$(LOGIC_BUILD)/vl,$(LOGIC_ROOT)/logic)
	cp $(LOGIC_BUILD)/vl/kc_logic.so $@

# The same recipe from a copy of the sources in a folder whose path has capital letters (the
# failure of a checkout under such a path: the shim's entry in $sourcepath was lowercased).
LOGIC_PT := $(LOGIC_BUILD)/PathTest/Checkout
# Control first: in that folder, an absolute path in $$sourcepath comes back lowercased (so the old
# recipe's entry would have missed the copy); then the recipe must still pick the copy.
logic-path-test: $(LOGIC_SV) $(LOGIC_MK)
	rm -rf $(LOGIC_BUILD)/PathTest && mkdir -p $(LOGIC_PT)/Logic $(LOGIC_PT)/Control
	cp $(LOGIC_SV) $(LOGIC_PT)/Logic/
	printf 'set num_threads=1\nset sourcepath = ( %s/Control/shim $$sourcepath )\n' $(LOGIC_PT) > $(LOGIC_PT)/Control/.spiceinit
	printf '* sourcepath control\n.control\necho sourcepath: $$sourcepath\nquit\n.endc\n.end\n' > $(LOGIC_PT)/Control/sp.cir
	cd $(LOGIC_PT)/Control && $(NGSPICE) -b sp.cir > sp.log 2>&1; \
	  grep -q "sourcepath: $$(echo $(LOGIC_PT) | tr A-Z a-z)/control/shim" $(LOGIC_PT)/Control/sp.log || \
	  { cat $(LOGIC_PT)/Control/sp.log; echo "logic-path-test: FAIL (control: ngspice did not lowercase the absolute path; the test folder proves nothing)"; exit 1; }
	$(call logic_so_recipe,$(LOGIC_PT)/Build/Vl,$(LOGIC_PT)/Logic)
	@echo "logic-path-test: PASS (ngspice lowercased an absolute sourcepath entry in $(LOGIC_PT); the library was built there with the 64-bit shim copy)"

# Every Verilated build of kc_logic (this library, the bench, the d_cosim library) uses
# --x-initial-edge: a signal that starts at 0 counts as a falling edge at time zero, so the first
# evaluation with rst_n = 0 (and pll_en = 0) applies every asynchronous reset, as the hardware's
# reset level does (without it, a domain whose synchronised reset starts at 0 never sees an edge
# and its flops start at 0 instead of their reset values: the dither seed, csel = 1).
# Verilated C++ model of kc_logic for the C++ model (model/): a static library, no main.
# Link line for a program that includes "Vkc_logic.h" and "verilated.h":
#   compile with $(LOGIC_VL_CXXFLAGS), link with $(LOGIC_VL_LIBS)
LOGIC_VL_DIR      := $(LOGIC_BUILD)/vlcc
LOGIC_VL_ROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
LOGIC_VL_CXXFLAGS := -I$(LOGIC_VL_DIR) -I$(LOGIC_VL_ROOT)/include -I$(LOGIC_VL_ROOT)/include/vltstd
LOGIC_VL_LIBS     := $(LOGIC_VL_DIR)/libVkc_logic.a $(LOGIC_VL_DIR)/libverilated.a -pthread
LOGIC_VL_LIB      := $(LOGIC_VL_DIR)/libVkc_logic.a

logic-vl: $(LOGIC_VL_LIB)

$(LOGIC_VL_LIB): $(LOGIC_SV) $(LOGIC_MK)
	rm -rf $(LOGIC_VL_DIR) && mkdir -p $(LOGIC_VL_DIR)
	$(VERILATOR) --cc --build -j 1 -Wall --x-initial-edge --top-module kc_logic --Mdir $(LOGIC_VL_DIR) \
	    -CFLAGS "-O2" $(LOGIC_SV) > $(LOGIC_BUILD)/vlcc.log 2>&1 || { tail -30 $(LOGIC_BUILD)/vlcc.log; exit 1; }
	test -f $(LOGIC_VL_DIR)/libverilated.a

LOGIC_TB := $(LOGIC_BUILD)/test/tb_kc_logic
LOGIC_CASES := $(LOGIC_ROOT)/tests/cases/logic/cases.txt
LOGIC_TB_SRC := $(wildcard $(LOGIC_ROOT)/tests/logic/*.cpp) $(wildcard $(LOGIC_ROOT)/tests/logic/*.h)

$(LOGIC_TB): $(LOGIC_SV) $(LOGIC_TB_SRC)
	mkdir -p $(LOGIC_BUILD)/test
	$(VERILATOR) --cc --exe --build -j 1 -Wall --x-initial-edge --top-module kc_logic --Mdir $(LOGIC_BUILD)/test/obj \
	    -CFLAGS "-O1 -I$(LOGIC_ROOT)/tests/logic" -o $@ $(LOGIC_SV) $(LOGIC_ROOT)/tests/logic/tb_kc_logic.cpp \
	    > $(LOGIC_BUILD)/test/build.log 2>&1 || { tail -30 $(LOGIC_BUILD)/test/build.log; exit 1; }

logic-test: $(LOGIC_TB)
	$(LOGIC_TB) $(LOGIC_CASES) $(LOGIC_BUILD)/test/mseq_frac26214.txt

$(LOGIC_BUILD)/test/mseq_frac26214.txt: $(LOGIC_TB) $(LOGIC_CASES)
	$(LOGIC_TB) $(LOGIC_CASES) $@ > $(LOGIC_BUILD)/test/run.log

cosim-smoke: $(LOGIC_BUILD)/kc_logic.so $(LOGIC_BUILD)/test/mseq_frac26214.txt
	$(LOGIC_ROOT)/benches/cosim/run.sh $(LOGIC_BUILD)/kc_logic.so $(LOGIC_BUILD)/test/mseq_frac26214.txt

# Synthesis check: yosys with the slang front end (read_slang), generic synth; fails on any
# error, on a latch, or when no cell count is printed. Log: build/logic/yosys.log. The clock gates
# (logic/kc_icg.sv) are the stock flow's OPENROAD_CLKGATE under SYNTHESIS, a black box here
# (flow/clkgate_blackbox.v), so no latch is written by the design itself.
logic-synth: $(LOGIC_SV) $(LOGIC_ROOT)/flow/clkgate_blackbox.v
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && $(YOSYS) -m slang -p "read_slang --top kc_logic $(LOGIC_SV) $(LOGIC_ROOT)/flow/clkgate_blackbox.v; synth -top kc_logic; check -assert; stat" \
	    > yosys.log 2>&1 || { grep -n -i -B2 -A4 'error' $(LOGIC_BUILD)/yosys.log | head -40; echo "logic-synth: FAIL (yosys)"; exit 1; }
	! grep -n -i 'error\b' $(LOGIC_BUILD)/yosys.log | grep -v '0 errors'
	! grep -n -E '\$$_DLATCH|\$$dlatch|Latch inferred' $(LOGIC_BUILD)/yosys.log
	@n=$$(sed -n '/=== kc_logic ===/,/End of script/p' $(LOGIC_BUILD)/yosys.log | grep -E -m1 '^ +[0-9]+ +cells$$|Number of cells' | grep -oE '[0-9]+' | head -1); \
	  test -n "$$n" || { echo "logic-synth: FAIL (no cell count in the log)"; exit 1; }; \
	  echo "logic-synth: PASS, kc_logic $$n cells (yosys read_slang, generic synth, no latch)"

logic-lint: $(LOGIC_SV)
	$(VERILATOR) --lint-only -Wall --top-module kc_logic $(LOGIC_SV)
	@echo "logic-lint: PASS (verilator -Wall, no warning)"

# The segmented quantizer alone (logic/kc_segq.sv): a self-checking Verilator bench, tests/logic/tb_kc_segq.cpp
# (the matrices' statistics, the exact arithmetic, the mean against the word, the ranges, the draws); built with
# --public-flat-rw so that the bench reads the block states, carries and the LFSR (the design is unchanged:
# the flag touches only this build); prints "N passed, M failed". -Wno-UNOPTFLAT in this build only: a public
# signal cannot be split, so the carry vector and kc_add's generate/propagate vectors show as circular here
# (each bit's path is not); the design's own builds (make logic-lint, logic-vl, logic-test) are -Wall clean.
SEGQ_TB := $(LOGIC_BUILD)/segq/tb_kc_segq
$(SEGQ_TB): $(LOGIC_ROOT)/logic/kc_add.sv $(LOGIC_ROOT)/logic/kc_segq.sv $(LOGIC_ROOT)/tests/logic/tb_kc_segq.cpp
	mkdir -p $(LOGIC_BUILD)/segq
	$(VERILATOR) --cc --exe --build -j 1 -Wall -Wno-UNOPTFLAT --x-initial-edge --public-flat-rw --top-module kc_segq \
	    --Mdir $(LOGIC_BUILD)/segq/obj -CFLAGS "-O2" -o $@ $(LOGIC_ROOT)/logic/kc_add.sv $(LOGIC_ROOT)/logic/kc_segq.sv \
	    $(LOGIC_ROOT)/tests/logic/tb_kc_segq.cpp > $(LOGIC_BUILD)/segq/build.log 2>&1 || { tail -30 $(LOGIC_BUILD)/segq/build.log; exit 1; }

.PHONY: segq-test
segq-test: $(SEGQ_TB)
	$(SEGQ_TB)
