# The behavioural model's bench: two waits that Verilator 5.046 (--timing) did not run as written

Met while writing tests/views/tb_beh.sv (the bench of views/kc_macro_beh.sv), run here 2026-12-22.

**Seen (1):** the first bench run aborted at once with `%Error: verilated_timing.cpp:76: Encountered process that
should've been resumed at an earlier simulation time. Missed a time slot?` (exit non-zero, no figure).
**Cause:** an absolute wait written as `#(T - $realtime)` after the bench had already passed T (a status read
with 40 cfg_clk periods of wait before the enable took the bench past pll_en's 100 ns): a negative delay.
**Fix:** every absolute wait goes through the bench's task `at(t)`, which waits only when t is ahead and stops
the run with `bench_error = late` (and $fatal) when it is behind; the early status read waits 4 cfg_clk periods.

**Seen (2):** with that fixed, the model locked at 3.255 us (its event line) but the bench's wait for lock timed
out: beh_lock_us = 1e9.
**Cause:** the wait was a task polling a `ref logic` argument (bound to a variable assigned from the pin); in
that build the task did not see the variable change.
**Fix:** the waits are a macro (WAIT_FOR) that forks `wait (SIG === V)` against a time-out on the signal itself.
The bench's figures since then: views/README.md, "Runs".
