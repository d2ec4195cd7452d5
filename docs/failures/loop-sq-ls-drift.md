# loop_sq in the low-spur configuration at tt: locked 0 by the settling test (drift 5.88 ps against 5 ps)

**Seen (branch lscirc27, f6f6fac, 2026-12-22, run here: `signoff sim signoff/kiloclock.toml loop_sq --corner tt`,
schematic, CTRL = 253):** `row sq_lock_typical, missed on the schematic: 0 (at least 1) at tt`. Of the lock
criterion's three tests over the last 20 cycles, the divider frequency (+49.3 ppm against 200) and the no-slip test
(the largest |pe - E Tvco| 947.6 ps against pe_ls + 500 = 1432.3 ps) pass; the settling test fails: the mean of the
second ten cycles of pe - E Tvco is 5.88 ps above the first ten's (limit 5 ps). The loop is at its low-spur
operating point: pe - E Tvco 940.2 ps on average (the start's estimate pe_ls 932.3 ps, the ls check's zero crossing
at tt 932.5 ps), pe as measured 752 .. 1085 ps over the window, above 0 at every edge (the pump never meets its
kink); R11 at 952.8 ps (pe_ls + 20 ps). The five-cycle means of pe - E Tvco from R11: 954.1, 948.5, 944.4, 945.2,
936.1, 938.5, 945.8, 940.5 ps. Before this configuration the same bench (plain PFD, CTRL = 125) read drift 4.42 ps
(README, CI's run) and 2.72 ps (docs/loop.md): already near the 5 ps.

**Cause (as far as read here, not separated):** pe - E Tvco follows the running sum of E (it rises over cycles 28
to 33, where E sums to -2.2, and stays flat over cycles 20 to 27, where it sums to +0.4): a charge a cycle in
proportion to E that the DAC's cancellation (manual mode, trim 16, no calibration) leaves, or an effect of E within
the period (with ls = 1 the up pulse, pe0 + E Tvco long, runs before each divider edge while the ring's control
carries it). The DAC's trim does not set it: the same deck with trim 18 (OVR written so, by hand,
build/loop_sq_trim18_tt) gave drift 6.36 ps, +70.7 ppm (a trim-14 copy was stopped for CPU). The start is not it: a
copy of the same deck with every reference edge 7.9 ps earlier (pe_ls 940.2 ps, the run's own mean; by hand,
build/loop_sq_var_tt) gave drift 6.25 ps: the reset cycles R0..R10 are closed-loop, and the loop's own ripple (the up
pulse runs some 930 ps before each divider edge, the dn pulse W after it) took both starts to 930.5 ps at R10.

**Fix (main, the issue "A low-spur configuration"):** the cause was the DAC's trim after all, but downwards: trim 16
is about 4% strong against the pump in ls (the DAC's full scale about 3% above Icp/2 at trim 16, kc_dac's header,
and the pump's charge for E about 2% below I_up E Tvco with ls: docs/failures/ls-g-truth-at-vc.md), so the by-hand
trim 18 above made it worse. The deck now presets the trim where the calibration would take it (benches/loop/deck.sh
deck_band): kcsim on the bench's own fit in the quantizer's mode with ls and the calibration off prints the run's g
at trim 16 (g_final, 1.0441 at tt), and kc_dac's trim ratios (218 + 4 t) / 282 of trim 16's give t = 13 (g 1.000).
`signoff sim signoff/kiloclock.toml loop_sq --corner tt` (a clean copy of main with the branches of this issue and the
preset, run here 2026-12-22): **locked = 1**, drift 4.88 ps (limit 5), pe - E Tvco 940.95 ps, pe as measured 752.2 ..
1086.4 ps, ls_trim 13. The margin on the settling test stays thin (0.12 ps): the rest of the drift is the quantizer's
white running sum's uncancelled part (requantization and INL), as in the plain loop's 4.42 ps.
