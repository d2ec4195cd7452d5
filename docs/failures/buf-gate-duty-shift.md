# kc_buf's output gate: the gate at the former stages' drive moved the duty by 1.5 points

Seen (the issue "A clock an SoC can plug in"; schematic, the duty bench `bash benches/duty/run.sh tt` in the
issue's worktree, 2026-12-22, en tied on): with path A's second stage a NAND of nmos 24 + 24 in series (the
former Na2's 12-fin pull-down) and path B's a NOR of pmos 20 + 20 (the former Nb2's 10), the duty's nominal at
4.8 GHz rose from 50.18% (main's f335331, the same bench run here) to 51.68%, duty_low / duty_high 49.57 / 50.76
-> 51.05 / 52.31%: inside the rows (46 / 54%), but off the centre the buffer's taper had been tuned to.

Cause: the series devices' gates double the load on the input inverters' outputs: xa from 27 to 43 fins (the
NAND's 24 + 15 and the clock inverter's 4), xb from 18 to 34. Ni1 (3 / 4 fins) then pulls xa down (out's fall)
more slowly than up, which lengthens out's high half.

Fix: smaller stacks (kc_buf's header lists the attempts, each on the duty bench's tt nominal deck): NAND 16 + 16
and NOR 14 + 14 gave 50.15% at tt; the whole duty bench then gave duty_low / duty_high 49.53 / 50.76 (tt), 49.16 /
50.55 (ss), 49.81 / 51.03% (ff), against 49.57 / 50.76, 49.33 / 50.68 and 49.76 / 50.96% before the gate.
