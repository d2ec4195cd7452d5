# A bench's script edited while the bench ran: bash read the new file at the old offset

**Seen (branch lscirc27, 2026-12-22):** `signoff sim signoff/kiloclock.toml loop_sq --corner tt`, started at
05:54, ran its fit, preset, twin and the whole 40-cycle transient (loop.txt complete), then stopped with exit 127:
`benches/loop/run.sh: line 142: enches/model/fit.sh ] || fail no: No such file or directory`. At 06:00 a comment of
benches/loop/run.sh's header had been edited in place (seven lines longer) and, a minute later, put back with
`git checkout`.

**Cause:** bash reads a script as it runs it, by offset, from the file it opened. The edit rewrote that file in
place (the same inode), so the text after the header moved down; `git checkout` then wrote a new file (a new
inode), which the running bash never saw: when deck_run returned, bash read its next command from the old offset
of the edited text. (A file that is sourced, benches/loop/deck.sh, is read whole when sourced; its edits did not
reach the run.)

**Fix:** none in the tree: no edit of a bench's scripts (run.sh, fit.sh, the sourced helpers read at the end,
scripts/bench-cpu.sh) while that bench runs; the bench was rerun whole (`signoff sim ... loop_sq --corner tt`, run
here from 06:17). The first run's loop.txt, kept in build/loop_sq_run1_tt, was read by hand with the bench's own
deck_figures and phase_e (the same figures as the rerun's, the deck being the same).
