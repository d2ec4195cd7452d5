# The d_cosim smoke deck fails on branch lsfix27: its output list is one short of the 60-bit dout

**Seen (run here 2026-12-22 in the dacmm27 worktree, whose logic, benches/cosim and tests/logic are 23f7c2d's
unchanged):** `make test` 2050 passed, 1 failed: cosim-smoke, "FAIL (differs from the Verilator bench)"; `make
cosim-smoke` alone fails the same way every time: from R0 on the m/d/sgn/csel sequence differs, and the registers
read band 10, trim 9, os 1, state 0, hold 1, eq 1 against band 5, trim 19, os 3, state 1, hold 0, eq 0.

**Cause (read, not run):** benches/cosim/smoke.cir lists 59 outputs (dout[58] .. dout[0], its own comment: "a list
one short shifts every output by a bit"), while the logic's dout has 60 bits since CTRL's ls (dout[59], commit
1997eb8); vlnggen maps the vector by position, so every output is read one bit off.

**Fix:** not made here (benches/cosim is not this task's file): the deck's output list gets dout[59] first (a digital
node nobody reads, as dout[58] is), then make cosim-smoke should pass again.
