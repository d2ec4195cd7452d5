# mk/logic.mk: the modulator-path logic (kiloclock-fracn).
#   make -f mk/logic.mk logic        d_cosim library build/logic/kc_logic.so (through ngspice vlnggen)
#   make -f mk/logic.mk logic-test   self-checking Verilator bench (tests/logic), prints "N passed, M failed"
#   make -f mk/logic.mk cosim-smoke  ngspice deck benches/cosim: d_cosim runs the library, m/d vs the bench
#   make -f mk/logic.mk logic-synth  yosys generic synthesis check (cell count in build/logic/yosys.log)
# Can be included from the top Makefile (paths are relative to this file's parent).

LOGIC_MK    := $(abspath $(lastword $(MAKEFILE_LIST)))
LOGIC_ROOT  := $(abspath $(dir $(LOGIC_MK))/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_SV    := $(LOGIC_ROOT)/logic/kc_mash11.sv $(LOGIC_ROOT)/logic/kc_requant.sv $(LOGIC_ROOT)/logic/kc_logic.sv
VERILATOR   ?= verilator
NGSPICE     ?= ngspice
YOSYS       ?= yosys
NG_SCRIPTS  ?= /usr/local/share/ngspice/scripts

.PHONY: logic logic-test cosim-smoke logic-synth

logic: $(LOGIC_BUILD)/kc_logic.so

# vlnggen's shim (verilator_shim.cpp) packs each d_cosim input bit with an int "1 << bit":
# for a port wider than 31 bits (din is 34) that shift overflows and din[33:31] land on the
# wrong bits (docs/failures/vlnggen-shim-int-shift.md). We build with a copy of the shim whose
# shifts are 64-bit; vlnggen finds it first through $sourcepath (set in the .spiceinit below).
# vlnggen names the library after the first "*.v" argument, so kc_logic.sv is linked as
# kc_logic.v (parsed as SystemVerilog by --default-language); the library is kc_logic.so.
$(LOGIC_BUILD)/kc_logic.so: $(LOGIC_SV) $(LOGIC_MK)
	rm -rf $(LOGIC_BUILD)/vl && mkdir -p $(LOGIC_BUILD)/vl/shim/ngspice
	sed -e 's/(1 << (msb - index))/((uint64_t)1 << (msb - index))/g' \
	    -e 's/(1 << i)/((uint64_t)1 << i)/g' \
	    $(NG_SCRIPTS)/src/verilator_shim.cpp > $(LOGIC_BUILD)/vl/shim/verilator_shim.cpp
	! grep -n '(1 <<' $(LOGIC_BUILD)/vl/shim/verilator_shim.cpp
	cp $(NG_SCRIPTS)/src/verilator_main.cpp $(LOGIC_BUILD)/vl/shim/
	cp $(NG_SCRIPTS)/src/ngspice/*.h $(LOGIC_BUILD)/vl/shim/ngspice/
	ln -sf $(LOGIC_ROOT)/logic/kc_logic.sv $(LOGIC_BUILD)/vl/kc_logic.v
	printf 'set num_threads=1\nset sourcepath = ( %s $$sourcepath )\n' $(LOGIC_BUILD)/vl/shim > $(LOGIC_BUILD)/vl/.spiceinit
	cd $(LOGIC_BUILD)/vl && $(NGSPICE) vlnggen -- --default-language 1800-2017 --top-module kc_logic \
	    $(LOGIC_ROOT)/logic/kc_mash11.sv $(LOGIC_ROOT)/logic/kc_requant.sv kc_logic.v > vlnggen.log 2>&1
	grep -q 'shim/verilator_shim.cpp' $(LOGIC_BUILD)/vl/vlnggen.log || { echo "vlnggen did not use the 64-bit shim"; exit 1; }
	test -f $(LOGIC_BUILD)/vl/kc_logic.so || { tail -20 $(LOGIC_BUILD)/vl/vlnggen.log; exit 1; }
	cp $(LOGIC_BUILD)/vl/kc_logic.so $@

LOGIC_TB := $(LOGIC_BUILD)/test/tb_kc_logic
LOGIC_CASES := $(LOGIC_ROOT)/tests/cases/logic/cases.txt

$(LOGIC_TB): $(LOGIC_SV) $(LOGIC_ROOT)/tests/logic/tb_kc_logic.cpp $(LOGIC_ROOT)/tests/logic/checker.h
	mkdir -p $(LOGIC_BUILD)/test
	$(VERILATOR) --cc --exe --build -j 1 -Wall --top-module kc_logic --Mdir $(LOGIC_BUILD)/test/obj \
	    -CFLAGS "-O1 -I$(LOGIC_ROOT)/tests/logic" -o $@ $(LOGIC_SV) $(LOGIC_ROOT)/tests/logic/tb_kc_logic.cpp \
	    > $(LOGIC_BUILD)/test/build.log 2>&1 || { tail -30 $(LOGIC_BUILD)/test/build.log; exit 1; }

logic-test: $(LOGIC_TB)
	$(LOGIC_TB) $(LOGIC_CASES) $(LOGIC_BUILD)/test/mseq_frac26214.txt

$(LOGIC_BUILD)/test/mseq_frac26214.txt: $(LOGIC_TB) $(LOGIC_CASES)
	$(LOGIC_TB) $(LOGIC_CASES) $@ > $(LOGIC_BUILD)/test/run.log

cosim-smoke: $(LOGIC_BUILD)/kc_logic.so $(LOGIC_BUILD)/test/mseq_frac26214.txt
	$(LOGIC_ROOT)/benches/cosim/run.sh $(LOGIC_BUILD)/kc_logic.so $(LOGIC_BUILD)/test/mseq_frac26214.txt

logic-synth: $(LOGIC_SV)
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && $(YOSYS) -p "read_verilog -sv $(LOGIC_SV); synth -top kc_logic; stat" > yosys.log 2>&1
	! grep -n 'ERROR' $(LOGIC_BUILD)/yosys.log
	sed -n '/=== design hierarchy ===/,/End of script/p' $(LOGIC_BUILD)/yosys.log | grep -E '^ +[0-9]+ +(cells|.*DFF)' | tail -4
