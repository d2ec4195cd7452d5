# The logic's 60-bit dout met 59-element output lists: the smoke deck and the loop deck shifted every bit

**Seen (branch lscirc27, from main 1997eb8, 2026-12-22):** main's logic (commit 1997eb8) widened kc_logic's dout
to 60 bits, dout[59] = ls (CTRL bit 7), while benches/cosim/smoke.cir and benches/loop/deck.sh still listed 59
outputs (w4 first). `make cosim-smoke` on main's smoke deck, run here against the 60-bit library: `cosim-smoke:
FAIL (differs from the Verilator bench)` (eq read 1, among others). The loop deck found its width with a grep for
`[58:0] dout`, found none, so took the logic for one without w4 (logic_w4 = 0): the bench loop_sq would have
stopped at its start ("the logic has no w4"), and the MASH loop would have run on a list one short.

**Cause:** d_cosim does not check the length of an output list against the library's ports; element 0 of the
list is the MSB, so a list one short maps every output one bit down (the smoke deck's comment had it from the
w4 change: m = 8, 24 for 16, 17). The deck's width test matched one width exactly.

**Fix (this branch):** the smoke deck's list starts with ls (a digital node nothing reads); the loop deck tells
the widths apart ([59:0]: ls and w4, [58:0]: w4 alone) and puts ls first, to kc_analog's new port ls (a source at
0 V for a logic without it); logic/README.md's "MSB first" lines name dout[59]. `make cosim-smoke` passes
(run here, same library).

(Two more notes of the same failure, from the model helper's and the DAC-mismatch helper's worktrees, which met the
smoke deck before this fix reached them, were folded into this one when the branches were merged, 2026-12-22.)
