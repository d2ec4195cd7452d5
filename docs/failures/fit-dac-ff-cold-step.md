# Model fit: the DAC's code table at ff, -40 C is step-sensitive, and 4-5 ps stops it

**Seen.** benches/model/fit.sh at ff (0.735 V, -40 C), schematic (ngspice) runs of 2026-12-19, the DAC code
table's deck (kc_dac + kc_bias, 10 uA from an ideal source into iref):

- at a 5 ps largest step it stops with "Timestep too small; time = 1.11589e-08 ... trouble with node iref",
  21 ps after the fall of one en pulse (4 ps stopped it too, the fit's README); at 3 ps it runs;
- at 3 ps the sunk codes are jagged from code to code: the second difference of the even codes' steps is
  0.058 fC rms (sourced 0.028; tt at 5 ps 0.013 and 0.011), the odd-code checks at 31 and 63 are off by
  0.083, 0.075 and 0.103 LSB (tolerance 0.05), and the fit ran every odd code as well (86 s of CPU);
- the same deck at 2 ps is smooth (0.007 fC rms sunk, 0.005 sourced; odd checks within 0.011 LSB), and the
  3 ps table is up to 0.11 fC (0.28 LSB) off it, the sunk LSB -0.65%. This is the "0.09 fC more sunk at
  ff" of an earlier code table that the fit's README could not trace: it belongs to the step, not to the DAC.
- While en is low, the current into the filter source (i(vlfa)) alternates in sign from one time point to
  the next (trapezoidal ringing): +-15 uA at ff at 3 ps, +-1.6 uA at tt at 5 ps. The charge windows cut this
  alternation at their ends, but recomputing every window from the cumulative trapezoid (which cancels it)
  left the ff errors as they were (0.32 LSB at code 59 sunk against 0.34), so the ringing in the output
  current is a sign of the numerical trouble, not its whole mechanism.

**Tried (the code table at ff, 5 ps unless stated).**

| change | result |
|---|---|
| capacitor 2 fF x cspread on iref (the SoC source's output) | stopped at 11.1589 ns, as without it; at 3 ps no row moved by 5e-5 fC |
| 10 fF, 50 fF on iref | stopped at 11.1589 ns |
| `.options xmu=0.45` (damped trapezoid) | ran (28.5 s CPU); smooth; 0.060 fC off the 2 ps table; odd check at 63 sunk -0.060 LSB |
| `.options xmu=0.45`, 4 ps | ran (37.5 s); 0.125 fC off the 2 ps table |
| `.options xmu=0.40` | stopped at 16.76 ns |
| `method=gear maxord=2` | stopped at 26.36 ns |
| `.options xmu=0.45`, comparator coarse deck | stopped at 27.01 ns |
| `.options xmu=0.45`, 10 ps | stopped at tt (22.36 ns) and at ff (2.36 ns) |
| 2 ps, trapezoid (no option) | ran (62 s); smooth; odd checks pass |

So the iref node is not a bare node (its gates hold 4 x 32 + 4 x 4 fins; a few fF more change nothing), and the
stop is not trap ringing alone (gear stops too): a Newton failure after an en edge at every step size ngspice
tries, whose cause was not found. The comparator deck at 3 ps (thresholds on a 0.1 mV grid) did not show it.

**Fix (bench).** Below 0 C the fit's code table runs at 2 ps (KC_TMAX_COLD_CODE), the other DAC and
comparator decks stay at 3 ps (KC_TMAX_COLD), tt and ss at 5 ps as before; any 3 to 5 ps deck that stops is
still rerun at 2 ps. The code table's checks pass at ff, so the odd codes are not run: 62 s of CPU instead of
86 s, and the sunk codes 0.11 fC closer to the converged table. The other ff decks at 3 ps (dac_vt,
dac_trim) were not rerun at 2 ps: they may carry the same error in their sunk rows (dac_vt's LSB at the
other voltages). The loop bench's ff stop at 3-4 ps (loop-step-4ps-ff.md) may share this cause; not tested.

**Addendum (the issue "The logic's flow, the datasheet, and the rest").** CI's run of 6baf5f7 showed dac_vt at
ff stopping twice in every fit at ff: under KLU at 3 ps ("timestep too small; initial timepoint: trouble with
node iref", in its first transient, after 113 s of CPU), then under the sparse solver at 3 ps (49 s); sim()'s
retries then ran it sparse at 2 ps (26 s), the run whose figures the fit kept. Three fits at ff run in a CI run
(the model bench's, the compare bench's, and the comparator fault's model bench), so about 8 core-minutes of CI
went on the two failed runs. **Fix:** below 0 C dac_vt is written sparse at 2 ps from the start (fit.sh,
no_klu and tmax_dacvt). Checked: `KC_FIT_ONLY=dac_vt` at ff on CI's header and netlist gives the same deck as
CI's final rerun (diff, paths aside) and the same dac_vt.m, line for line.
