# make wire2x: the model bench failed at every run after the fit was shared

**Seen.** `make wire2x` with the model bench (2026-12-20): every model run, both scales, every corner, exited
1 at once with "model bench (tt): the sign-off command gave no header or netlist".

**Cause.** scripts/wire2x.sh runs the command benches as the sign-off command does but sets SIGNOFF_DIR alone
(the benches make their own header and netlist, as by hand). The sharing of the model's fit with the
comparison bench (benches/share.sh, the issue's second session) was keyed on the sign-off command's header and
netlist and refused to run without them. make wire2x had not been run since that change.

**Fix.** benches/model/run.sh shares the fit only when both SIGNOFF_HEADER and SIGNOFF_NETLIST are set;
otherwise the bench makes its own fit, with its own header and netlist, as by hand. The rerun (WIRE2X_REUSE=1)
ran all six model runs (docs/wire2x.md, "The rerun of 2026-12-20").

**Later (the issue "Sign-off as the specification writes it"):** benches/share.sh and the memo were removed (the
specification's notes: benches share no results and write no cache), and the 150 core-minute budget with them;
CI is held to 60 minutes of wall time on 8 cores (docs/failures/benches-shared-results.md).
