# logic/: the kiloclock-fracn logic (synthesisable SystemVerilog)

(This file is being rewritten for the full logic: registers, sequencer, band search, lock detector,
gain calibration. The vector map and the section "For the C++ model" below are final.)

## Vector bit map (final)

| din bits | name | | dout bits | name |
|---|---|---|---|---|
| 0 | divo (clk_div) | | 4:0 | m (divide value) |
| 1 | ref (clk_ref) | | 10:5 | d (DAC magnitude) |
| 2 | rst_n (power-on reset, async, active low) | | 11 | sgn (1: DAC sinks) |
| 3 | pll_en (async, synchronised in each domain) | | 12 | csel |
| 4 | cmp_q (comparator, clocked by ref, evaluates on ref's fall) | | 13 | cselb |
| 5 | cfg_clk | | 17:14 | band |
| 6 | cfg_we | | 22:18 | trim |
| 9:7 | cfg_addr | | 23 | eq |
| 25:10 | cfg_wdata | | 24 | eqb |
| | | | 25 | hold |
| | | | 26 | holdb |
| | | | 31:27 | os (offset trim magnitude) |
| | | | 32 | oss (offset trim sign, 1: positive) |
| | | | 33 | lock |
| | | | 34 | cal_done |
| | | | 35 | cal_fail |
| | | | 36 | cfg_err |
| | | | 37 | lol (sticky until pll_en falls) |
| | | | 41:38 | state |

## For the C++ model

`make logic-vl` (mk/logic.mk) Verilates kc_logic (`verilator --cc --build`, no main, -O2) into
`build/logic/vlcc/` and leaves two static libraries there. Make variables, defined in mk/logic.mk
(included by the top Makefile, so usable from mk/model.mk):

| variable | value |
|---|---|
| `LOGIC_VL_LIB` | `build/logic/vlcc/libVkc_logic.a` (the file target to depend on; `logic-vl` builds it) |
| `LOGIC_VL_CXXFLAGS` | `-Ibuild/logic/vlcc -I$VERILATOR_ROOT/include -I$VERILATOR_ROOT/include/vltstd` (absolute paths) |
| `LOGIC_VL_LIBS` | `build/logic/vlcc/libVkc_logic.a build/logic/vlcc/libverilated.a -pthread` (link line, in this order) |
| `LOGIC_VL_DIR` | `build/logic/vlcc` |

Use: `#include "Vkc_logic.h"` and `"verilated.h"`; `VerilatedContext ctx; Vkc_logic top{&ctx};`
`top.din` is a `uint32_t` (26 bits), `top.dout` a `uint64_t` (42 bits); set `din`, call
`top.eval()` after every change of an input (one edge at a time: change one clock bit, eval).
The library is Verilated with `--x-initial-edge`: the first `eval()` with rst_n = 0 and pll_en = 0
(din = 0) applies every asynchronous reset (registers to their reset values, modulator, dither
seed, csel = 1); then set rst_n = 1 and keep pll_en = 0 until the registers are written. A register write: set cfg_addr, cfg_wdata, cfg_we = 1 with cfg_clk = 0, eval; cfg_clk
= 1, eval; cfg_clk = 0, cfg_we = 0, eval (while pll_en = 0; the write is ignored from the second
cfg_clk edge after pll_en rises).
