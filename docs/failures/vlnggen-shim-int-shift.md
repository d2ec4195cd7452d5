# d_cosim: stock vlnggen shim cannot drive input bits above 30 (din is 34 bits)

**Symptom.** With a library built by a bare `ngspice vlnggen ... kc_logic.v`, the d_cosim smoke
deck (frac = 26214, cancel_en = 1) gives a different m/d sequence from the Verilator bench from
edge R4 on (m = 18 appears: the fraction seen is about 0.9, not 0.4). The Verilator bench, which
drives the model directly, passes.

**Cause.** ngspice 45's `scripts/src/verilator_shim.cpp` sets and clears an input bit with
`topp->name |= (1 << (msb - index))` and `&= ~(1 << (msb - index))`: an `int` shift. For the
34-bit din (a uint64_t in Verilator) bit 31 sign-extends (setting bit 31 sets bits 31..63,
clearing it clears them) and bits 32, 33 are undefined shifts (on x86 they wrap to bits 0, 1:
clk and rst_n). The output side uses the same `1 << i` (harmless for the 23-bit dout).

**Fix.** mk/logic.mk copies the shim into build/logic/vl/shim/ with the shifts made
`(uint64_t)1 << ...`, and vlnggen picks that copy first through `set sourcepath = ( .../shim
$sourcepath )` in the build folder's .spiceinit (the recipe checks the log that it did). The
vector map is unchanged. Reproduce the failure: build with the stock shim in a scratch folder and
run `benches/cosim/run.sh <that .so> build/logic/test/mseq_frac26214.txt` (FAIL, as above).
Worth reporting upstream to ngspice.
