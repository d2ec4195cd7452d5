# yosys: syntax error on `return` in a function (kc_requant.sv)

**Symptom.** `yosys -p "read_verilog -sv logic/*.sv; synth -top kc_logic"` stopped with
`kc_requant.sv:43: ERROR: syntax error, unexpected TOK_ID` (Verilator linted the file cleanly).

**Cause.** yosys 0.69's read_verilog -sv does not accept `return` in a function. Checked on small
files (build/run/logic/t1..t6.sv): `for (int i ...)`, `i++` and size casts such as `8'(b)` are
accepted; every variant with `return` fails with this message.

**Fix.** The LFSR step function assigns its result to the function name (Verilog-2005 style).
(In the same edit the size cast `24'(e) * 63` was also rewritten as explicit sign extension and
shift/subtract; that was not needed for yosys.) Verilator -Wall lint and yosys both pass; the
Verilator bench result did not change.
