# Two Verilated d_cosim libraries in one ngspice run crash it

**Seen:** the behavioural loop (benches/loop/run.sh with KC_BEHAVIOURAL=1) had a behavioural divider written
in Verilog and built with ngspice's vlnggen, beside the logic's own library build/logic/kc_logic.so. ngspice 45
died with a segmentation fault inside its own code right after the operating point, every time. Either library
alone ran the same deck to its end (the logic with a pulse source in place of the divider; the divider with
constant logic outputs). Building the divider's library with another class prefix (Vbdiv in place of vlnggen's
Vlng, in copies of vlnggen and its shim) did not help. An Icarus (ivlng) version of the divider hung ngspice
with no output.

**Cause:** not found; two Verilated models in one process (two copies of the Verilator run-time) is the
likely one.

**Fix:** the behavioural loop keeps the transistor divider (kc_div) and the real filter (kc_lf); every other
block has a behavioural stand-in. The behavioural Verilog divider was removed.
