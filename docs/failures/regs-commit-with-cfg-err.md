# A word commit taken while cfg_err = 1: busy stuck, and a loop started without EN

**Seen (the review of the issue "A sign-off that fits its time", item 5, simulated at the review):** with a bad
configuration (cfg_err = 1) and EN = 1, a NINT write raised no cerr and changed NINT; busy stayed 1 for 500 cycles
until a disable (the divider and reference domains are held in reset by cfg_err, so no acknowledge could come
back: a driver waiting for busy = 0 hangs). Committing a good word cleared cfg_err and started the loop without EN
being toggled, against docs/registers.md (the configuration changes only with EN = 0).

**Cause:** kc_regs' commit asked for run_s = EN & en_s only; cfg_err, which holds both other domains in reset,
was not part of "the loop is running".

**Fix:** run_s = EN & en_s & ~cfg_err (STAT.run now says the loop is released): a commit with cfg_err = 1 is
refused (cerr, nothing changes) and wreq stays cleared. tests/logic commit-cfg-err-lol-bad-zero and
commit-cfg-err-word-20.4 (make logic-test) fail with the old line planted back in a scratch copy (both: no cerr,
busy 1, STAT.run 1; the second also leaves IDLE) and pass with the fix.
