# kc_buf: longer input devices made the duty more sensitive to mismatch, not less

Seen: to cut the input inverters' threshold sigma at about the same input capacitance (in these FinFETs a fin's
gate capacitance is mostly fringe, so a longer device costs little more), the rvt input inverters went from
3/4 fins at l=20n (0.381 fF a ring output at tt) to 2/3 fins at l=40n (0.371 fF; threshold sigma 7.5 / 6.1 mV
instead of 8.7 / 7.5) and at l=56n (0.450 fF; 6.3 / 5.2 mV). The duty's sensitivity grew: the ip inverter's
nmos moved the duty by 0.194 and 0.190 points a sigma (0.177 before), the 1-fin cross-coupled pair's pmos by
up to 0.262, and the root sum of squares over the buffer rose from 0.326 to 0.427 and 0.482 (duty bench,
nominal decks at tt, band 12 near 0.377 V; development runs of 2026-12-19, not kept; recorded in commit 8ddb8b8). slvt at l=32n: 0.230, but
0.548 fF (+44%).

Cause: the duty error per mV of threshold is dominated by the stage's delay (delay x relative current change),
and a longer device drives its load more slowly: per mV the l=56n nmos moved the duty 0.030 points against
0.020 at l=20n, more than its smaller sigma saved; the weak pair, unchanged, then outweighed the slower input
inverters.

Fix: minimum length and the fastest flavour (slvt) for every buffer device, with the two halves sharing the
output (docs/failures/buf-duty-one-half.md).
