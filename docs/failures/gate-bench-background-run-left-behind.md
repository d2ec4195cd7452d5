# The gate bench: a run left behind by a failed bench spoilt the next one

Seen (benches/gate/run.sh while it was written, tt, build/gate/tt in the issue's worktree, 2026-12-22): the bench's
first form ran its 4.8 GHz sweep in a background subshell beside the top run and the 3.2 GHz search. A run that
failed in the foreground (a wrong column name for kcmeas quiet) exited through `fail`, but the background sweep
went on. The bench, started again at once, removed the folder's files and began its own sweep under the same
name; the two ngspice runs wrote the same sweep48.txt and log, and the second bench reported "ngspice failed on
sweep48.sp" on a deck that runs to its end (it did, alone: exit 0, 11748 rows).

Cause: a background job is not stopped by the bench's `fail`, and the run folder is the bench's only namespace.

Fix: the bench runs its ngspice runs one after the other (about 2.2 CPU-minutes a corner on one core, inside the
brief's 3); the duty bench's side-by-side seeds wait for each other before any `fail`, so they are not affected.
