# With ls = 1 the lock detector does not lock at most words of the quantizer and at 12.8 with the MASH

**Seen (kcsim, model; run here 2026-12-22 on commit 69bf284, the committed fits tests/cases/model/fit_{tt,ss,ff}.txt,
`build/kcsim --fit F --fcw W --dac-mismatch 0.05 --cal on --modulator M --lowspur on`, 40 us cold starts):** the
loop settles in phase (the mean of pe - E Tvco at about W I_dn / I_up - tr: +437 ps with the MASH at 16.4, about
+920 ps with the quantizer at tt), but the sequencer stays in CLOSE (state 4): lock = 0, no calibration
(cal_error 6 to 7% from the 5% preset), lock_time_us 1e9, at

| word | MASH 1-1 + ls | quantizer + ls |
|---|---|---|
| 12.8 | no lock at tt, ss, ff | no lock at tt, ss; ff locked at 37.4 us |
| 16.4 | locked (4.96 / 9.31 / 4.96 us) | no lock at tt, ss, ff |
| 19.2 | locked (4.96 / 4.96 / 4.96 us) | locked (6.11 / 4.96 / 15.9 us) |

With ls = 0 every one of these 18 cold starts locks and calibrates (4.96 to 7.20 us).

**Cause (the logic, read for this; not changed here):** kc_lockdet counts a reference period GOOD when the divider
count moved by exactly one. That count is kc_divmon's Gray count of divo's FALLING edges, taken through a 2-flop
synchroniser on ref's FALLING edges (kc_logic u_gray_sync, FALL = 1), that is at t_ref + 2 ns. divo falls 4 VCO
periods after its rise, so with ls the fall lies at t_ref + pe0 + E Tvco + 4 Tvco:
- the quantizer (pe0 about 4 Tvco - tr, E in (-2, 2)): t_ref + (6 .. 10) Tvco - tr, 1.42 .. 2.39 ns at 4.1 GHz and
  1.83 .. 3.08 ns at 3.2 GHz;
- the MASH (pe0 about 2 Tvco - tr, E in (-1, 1)): t_ref + (5 .. 7) Tvco - tr, 1.51 .. 2.14 ns at 3.2 GHz.
Where that span straddles the sample at 2 ns, some periods see no new count and the next two: bad periods every few
periods, and 256 good in a row never come. (The phase window that kc_divmon moved with ls, ref's level at divo's
rising edge, is met: the failing periods are the count's.) In the plain loop the fall is at t_ref + 4 Tvco +- 2 Tvco,
well before 2 ns. The same sample time also bounds the comparator: with ls the DAC's pulse ends up to 3.1 ns after
the reference edge (the quantizer at 3.2 GHz), after ref's fall where the comparator samples.

**Fix:** made in the logic by 07d8cc9 (committed on this branch by the maintainers, not by this task): with ls the
Gray count and the phase sample are first captured on ref's RISING edge (kc_capr, u_gray_cap, u_ph_cap), then
synchronised as before; ls = 0 as before. Rerun here on that logic (kcsim built from 07d8cc9, the same 36 cold starts,
2026-12-22): every one locks and calibrates by its end; with ls off the figures and series are those of the logic
before to the byte (fit_tt 16.4 MASH, fit_ss 12.8 quantizer, kcsim's output and --series compared). What remains is
the calibration's (docs/failures/ls-cal-window-boundary.md). Before it, the model's spur set reached the ls modes only
by a development route (`kcsim --spur-ls-start plain`: the cold start with ls = 0, the record in ls; model/openloop.h),
kept for comparison and never a sign-off figure.
