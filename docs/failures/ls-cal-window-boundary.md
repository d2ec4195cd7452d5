# With ls the quantizer's calibration settles late or wanders at the low words: its window boundary cuts the pulses

**Seen (kcsim, model; run here 2026-12-22 on the logic of 07d8cc9, where ls locks, the committed fits
tests/cases/model/fit_{tt,ss,ff}.txt, `build/kcsim --fit F --fcw W --dac-mismatch 0.05 --cal on --modulator sq
--lowspur on`):** the segmented quantizer in the low-spur configuration locks at every corner and word, but the gain
calibration takes longer and at 12.8 and 16.4 leaves the trim one or two steps from the model's best for long
stretches. In 40 us runs lock_time_us (lock and |g - 1| <= 2% to the run's end) is 39.1 / 9.4 / 30.5 us at 12.8
(tt / ss / ff) and 15.8 / 35.7 / 1e9 us at 16.4, against 4.96 us for every one of these with ls off; cal_error_pct
at 12.8, tt: 2.96% (0.76% with ls off). Over 100 us: ff 12.8 lock_time 1e9, cal_error 1.78% (max 3.91%), the trim
wandering over 9..12 (best 12) where ls off toggles 11 / 12; ff 16.4 1e9 (max 2.50%); tt 12.8 90.9 us. The MASH 1-1
in ls and the quantizer at 19.2 settle as with ls off (4.96 to 9.31 us, within a trim step).

**Cause (by the model's scratch runs; not verified in transistors):** kc_gaincal changes eq (the halves' join, the
integrate-and-dump's window boundary) and the trim on ref's falling edge, where the comparator also samples, which
the logic's header puts "half a period away from the PFD's rising edge, where the pump and the DAC act". With ls the
pump's held dn and the DAC's pulse run to the divider edge + W: with the quantizer t_ref + (6 .. 10) Tvco - tr, up to
3.1 ns at 3.2 GHz, 2.4 ns at 4.1 GHz: past the 2 ns boundary, so a window's dump cuts the pulses of its last period.
Scratch model runs (a copy of 07d8cc9's tree in /tmp, not committed: the comparator's decision and the filter's eq and
hold switches each acting 1.4 ns after ref's fall, that is at t_ref + 3.4 ns), 100 us, quantizer in ls:

| corner, word | as built: lock_time_us / cal_error_pct (max) / trim (best) | comparator's sample alone 1.4 ns later | sample and eq / hold 1.4 ns later |
|---|---|---|---|
| tt 12.8 | 90.9 / 1.55 (2.69) / 11 (12) | 90.9 / 1.55 (2.69) / 11 | 6.11 / 0.73 (1.25) / 12 |
| tt 16.4 | 15.8 / 0.82 (1.20) / 12 (12) | 15.8 / 0.82 (1.20) / 12 | 4.96 / 0.73 (1.20) / 11 |
| ss 12.8 | 9.38 / 0.53 (1.43) / 10 (11) | 9.38 / 0.95 (1.44) / 10 | 4.96 / 0.74 (1.43) / 11 |
| ss 16.4 | 35.7 / 0.68 (1.09) / 11 (11) | 35.7 / 0.68 (1.09) / 11 | 4.96 / 0.69 (1.09) / 10 |
| ff 12.8 | 1e9 / 1.78 (3.91) / 10 (12) | 1e9 / 1.78 (3.91) / 10 | 92.1 / 1.46 (2.45) / 11 |
| ff 16.4 | 1e9 / 0.97 (2.50) / 10 (12) | 1e9 / 0.97 (2.50) / 10 | 39.7 / 0.84 (1.04) / 11 |

So the comparator's sample alone is not it (moved alone it changes nothing at ff); the window's boundary (eq) is
most of it; ff 12.8, where the pulses end latest, is still slow with both moved by 1.4 ns.

**Fix (the issue "A low-spur configuration", main at 9c5db10):** with ls the comparator evaluates on ref's rising
edge (kc_cmp's ls; kc_gaincal reads its q itself at the next fall) and eq is retimed to ref's rising edge
(kc_logic eq_r), where every ls pulse of the period is over (0.9 ns or more); the trim still changes at the fall
(one DAC pulse a window split between two trims: about 1.4% of one period's DAC charge). The rest of the ff gap was
the figure, not the calibration: the model's g read the pump's charge for E as I_up(vc) E Tvco, which with ls misses
it by 1 to 2.5% (docs/failures/ls-g-truth-at-vc.md; g is now the run's own). After both: every cold start above
locks and calibrates in 4.96 to 7.20 us (cal_error_pct 0.71 to 0.84%), and the start-up grid at 16.4 gives
lock_time_us worst 7.20 / 9.38 / 19.17 us at tt / ss / ff (kcsim on the committed fits, 2026-12-22).
