# Pump bench: spe_3sigma_ps printed empty, the value written to a file

**Seen.** After the pump bench moved its seed statistics to `kcmeas spread` (the issue "Analog margins", when the
duty and pump benches were given one statistic), a run at tt by hand printed `spe_3sigma_ps = ` with no value,
and a file named `6.2138` appeared in the run folder (build/pump-mc/tt).

**Cause.** The line that takes the larger in size of mean - 3 sigma and mean + 3 sigma ended
`printf "%.6g", a > b ? a : b`: awk reads `>` after a printf's arguments as output redirection, so it wrote
the value into a file named by `b ? a : b` and printed nothing. The bench then echoed the empty string.

**Fix.** Parentheses, `printf "%.6g", (a > b ? a : b)`, and a check that fails the bench when the figure is
empty (`no |mean| + 3 sigma from the spread of the seeds`), so an empty figure can never reach the sign-off
command as a printed row. Found before the commit; checked at tt with 20 seeds (6.21 ps, the value the
bench's earlier statistic gave) and 3 seeds.
