# A fit stopped with a syntax error: its script was edited while bash was reading it

**Seen (by hand, 2026-12-21, the issue "A sign-off that fits its time"):** `benches/model/fit.sh build/spurs-fit/ff
ff full` (KC_FIT_JOBS=3), started before the spur subset was added to fit.sh, stopped after 164 s with
`benches/model/fit.sh: line 1207: syntax error near unexpected token ')'` and exit 2; the same script's tt and ss
fits, which had ended before the edit, were whole. No fit file was written, so nothing read a half-made fit.

**Cause:** bash reads a script as it runs it, a command at a time, from the open file. The edit (a rewrite in
place, the same inode) moved the text after the point bash had reached by the lines inserted above it, so its
next read began in the middle of a line. The fit's jobs (each bench started in the background) keep reading the
same file for minutes.

**Fix:** the ff fit was run again after the edit (167 s, the fit used in docs/spurs.md). While a bench or a fit
runs, its scripts are now changed only by writing a new file and renaming it over the old one (a new inode:
the running bash keeps the old text), or not at all until the run has ended.
