# make cosim-smoke failed after dout grew to 60 bits (CTRL's ls)

**Seen (make test here, 2026-12-22, on this branch and on a clean copy of 1997eb8 in /tmp):** `cosim-smoke: FAIL
(differs from the Verilator bench)`: the d_cosim deck read state 0, hold 1, eq 1, band 10, trim 9 where the registers
set MANUAL, band 5, trim 19, and m, d, sgn, csel off from R18 on; every other suite passed (1958 passed, 1 failed).

**Cause:** 1997eb8 added dout[59] (ls) to kc_logic; benches/cosim/smoke.cir's output vector still listed 59 nodes
(dout[58] first). d_cosim does not check the list's length, so every output moved by a bit (the deck's own header
names this trap for w4).

**Fix:** the list gains a node ls for dout[59] at its head (benches/cosim/smoke.cir, a two-line hunk and its comment):
`make cosim-smoke` PASS.
