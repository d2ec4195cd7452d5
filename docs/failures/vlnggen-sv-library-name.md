# vlnggen with .sv sources writes a hidden library ".so"

**Symptom.** `ngspice vlnggen -- --top-module kc_logic logic/*.sv` ends without error but leaves
no kc_logic.so: the library is `.so` (a hidden file) built in `_obj_dir`.

**Cause.** vlnggen takes the library's base name from the first argument ending in `.v`; with only
`.sv` files it finds none, and its fallback leaves the name empty.

**Fix.** mk/logic.mk links logic/kc_logic.sv as build/logic/vl/kc_logic.v (last argument) and
passes `--default-language 1800-2017` so Verilator parses it as SystemVerilog; vlnggen then
names the library kc_logic.so (objects in kc_logic_obj_dir).
