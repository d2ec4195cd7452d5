# model/: kcsim, the event-driven model of the whole loop

A C++17 model of kiloclock-fracn's loop around the same Verilated logic as the transistor loop
(logic/*.sv, `make logic-vl`). Analog blocks by equations, one file a block, every parameter from the
fit file of one corner (format and keys below, "Fit keys used"; `make model CORNER=...` writes
build/model/fit.txt from the block benches). Noise, jitter and spurs are in model/noise*.cpp (their own
README section, by their author); this page is the loop.

    make model-build          # build/kcsim and build/model/test_model
    make model-test           # unit tests, last line "N passed, M failed"
    build/kcsim [--fit F] --fcw 16.4 --dac-mismatch 0.05 --cal on [--cancel on|off] [--modulator mash|sq]
                [--lowspur on|off] [--time-us T]
                [--seed N] [--cmp-offset-mv X] [--cmp-noise-mv X] [--v-start V] [--reg A=V]... [--series F.csv]
                [--kick-us T --kick-mv X] [--cmp-drift-us T --cmp-drift-mv X] [--word-at-us T --word X]
                [--oe auto|on|off] [--readback] [--late-write A=V]... [--write-at-us T:A=V]...
                [--noise] [--pn-csv F.csv] [--noise-keys F] [--power-mw X] [--noise-periods N] [--ring-noise-db X]
    build/kcsim --fit F --step --fcw 16.39999 --band B --trim 16 --cycles N [--step-ps 20] [--dva-mv X]
                [--v0 V] --series out.csv
    build/kcsim --fit F --fcw 16.4 --grid-seeds 1-20 --grid-mismatch -0.10,-0.05,0,0.05,0.10 [--time-us 40]
                [--grid-csv F.csv] [--jobs N]   # the start-up grid (below, "The start-up grid")
    build/kcsim --help              # (or -h) the flags below, one line each; exit 0

The default fit is build/model/fit.txt. Figures go to stdout as `name = number`. Runs longer than 30 us
print a progress line to stderr every 10 us of simulated time, and every run ends with one stderr line
giving the wall time and the fit. Errors go to stderr with exit code 2 and no figures: a fit that is
missing, garbled, has a missing key or an array of the wrong length (the message names the key and the
line), or a ring band that cannot tune (a step of `ring_f_ghz_b<b>` along `ring_vc_v` that does not rise:
the message names the band and the step); a word outside 12.8..19.2 (the logic's cfg_err would also flag
it); a `--reg` write of FRAC (address 0) or NINT (address 1, bits 4:0) that gives another word than
--fcw's; `--cmp-noise-mv` below 0; `--word-at-us` without `--word` or the other way round, `--word-at-us`
outside (0, --time-us), `--word` outside 12.8..19.2, `--word` with `--step` or with `--noise`; an unknown flag; a malformed number; on/off given anything else. With
--noise the noise keys (the fit's, with --noise-keys' merged over them: present, well formed, in range)
are checked before any run, and every figure waits for the noise runs, so a missing key or a failed noise
run prints no figure. A run whose logic raised cfg_err (the registers it refuses: the word outside
12.8..19.2, lol_bad = 0, fail_n = 0, bwin_lg > 14 or step0_lg > 4; logic/README.md) exits 3 with a stderr
line naming cfg_err and no figures. The tests: tests/model/test_model.cpp, "cli:" (their fits in
tests/cases/model: fit_tt_flat_b7.txt, fit_tt_no_cp_noise.txt, noise_bad_sign.txt, noise_garbled.txt,
each a copy of a committed case with one line changed, its first line saying which).

### Flags

| flag | meaning |
|---|---|
| --fit F | the fit file of one corner (default build/model/fit.txt) |
| --fcw X | the word N, 12.8..19.2 (required); the model writes FRAC and NINT from it |
| --dac-mismatch X | the DAC's preset gain mismatch, a fraction in (-1, 1) (default 0) |
| --cal on\|off | the gain calibration after lock (register 2 bit 1; default on) |
| --cancel on\|off | the DAC's cancellation of the modulator's error (register 2 bit 0; default on) |
| --lowspur on\|off | the low-spur configuration (register 2 bit 7, written with the other CTRL bits at every register setup the model makes, cold start and step mode): the pump's dn held on for the DAC's en ("The equations", Pump); default off |
| --time-us T | the run's length after pll_en, in (0, 10000] us (default 40) |
| --seed N | the seed of the comparator's noise (default 1) |
| --cmp-offset-mv X | the comparator's offset in mV in place of the fit's cmp_offset_mv |
| --cmp-noise-mv X | the comparator's rms noise in mV in place of the fit's cmp_noise_mv (>= 0) |
| --v-start V | every filter node's voltage at the cold start (default 0 V) |
| --reg A=V | a register write (address 0..7, value 0..65535) after the model's own, in order; repeatable; FRAC (0) and NINT (1) must agree with --fcw |
| --series F.csv | the run's per-period series to F.csv |
| --kick-us T | the time after pll_en at which every filter node steps by --kick-mv |
| --kick-mv X | the step of every filter node in mV at --kick-us (loss of lock) |
| --cmp-drift-us T | the comparator's offset moves by --cmp-drift-mv at T us after pll_en, in (0, --time-us) (both or neither; not with --step) |
| --cmp-drift-mv X | the move of the comparator's offset in mV (a drift of the trimmed offset while running: "The DAC gain calibration", section "The offset trim over temperature") |
| --word-at-us T | a word change while running: the time after pll_en, in (0, --time-us), of the write (needs --word) |
| --word X | the new word, 12.8..19.2, written as FRAC then NINT at --word-at-us (needs --word-at-us; not with --step or --noise); adds relock_us and relock_lock_us to the figures |
| --oe auto\|on\|off | register EN's output enable bits written with the enable, cold start only: auto (EN = 1, the default: oe = lock), on (EN = 5, bit 2 oe_on) or off (EN = 3, bit 1 oe_off); a later change through --write-at-us T:8=V |
| --readback | the register block's checks (below, "The register block's checks"): cfg_clk at 50 MHz from pll_en, every register and the status read back 100 ns before the end; not with --step or --noise |
| --late-write A=V | a write (address 0..15) on the cfg_clk edge after the enable, one an edge, in order; repeatable; the block must refuse it; implies --readback |
| --write-at-us T:A=V | a write (address 0..15) at T us after pll_en, 0 < T < --time-us - 0.2, while running; repeatable; implies --readback |
| --step | step mode, the transistor loop bench's start (needs --band) |
| --band B | step mode: the band, 0..15 |
| --trim T | step mode: the trim, 0..31 (default 16) |
| --cycles N | step mode: reference cycles to run, 4..100000 (default 40) |
| --step-ps X | step mode: the phase step at R3 in ps (default 20) |
| --dva-mv X | step mode: half a starts X mV below V0 (default: the loop bench's formula) |
| --v0 V | step mode: V0 in place of the fit's vc for the word in the band |
| --quiet | no progress lines on stderr |
| --noise | the noise estimate: two more cold starts (cancellation on and off) and the noise figures |
| --pn-csv F.csv | the phase noise by source to F.csv (implies --noise) |
| --noise-keys F | a file of noise keys merged over the fit's (implies --noise) |
| --power-mw X | the power for the noise figure of merit (0: no FoM) |
| --ring-noise-db X | the ring's phase noise raised by X dB in the noise estimate (its 1/f^2 level, the 1/f^3 corner held); with --noise every run also prints jitter_ring3db_ps, jitter_off_ring3db_ps, cancel_ring3db_db (the ring raised by 3 dB in the same budget, model/noise.h ring_scaled) and ring_noise_margin_6db_db (the rise at which cancel_gain_db falls to 6 dB) |
| --noise-periods N | periods after lock used by the noise estimate, 32768..4194304 |
| --grid-seeds A-B | the start-up grid: cold starts at seeds A..B (with --grid-mismatch) |
| --grid-mismatch L | the start-up grid: DAC mismatches, a comma list of fractions in (-1, 1) |
| --grid-csv F.csv | the start-up grid: one line a run to F.csv |
| --jobs N | the start-up grid: its runs in N child processes, 1..64 (default 1); the same figures and csv (below) |
| --spur-set F | fractional spurs as lines over the word list F ("Spurs as lines"): a cold start a word, mode and cancellation, then the logic on open loop; a spur_case line a case and the worst (frac_spur_dbc ...); not with --fcw, --step, --noise, --grid-*, --readback, --kick-us, --word, --cmp-drift-us or --series |
| --spur-periods N | open-loop periods a record, 65536..16777216 (default 2097152) |
| --spur-segment N | Welch segment of the spur spectra, a power of two 4096..4194304 (default 1048576) |
| --spur-pump L | pump cases, a comma list of nominal, 3sigma (default nominal) |
| --spur-3sigma-ps X | the 3sigma case: the static phase offset's shift in ps that its up/down mismatch makes |
| --spur-modes L | modes of the set, a comma list of mash (the MASH 1-1, plain loop), sq (the segmented quantizer in the low-spur configuration: CTRL sq and ls, as the register map sets the mode), lin (the MASH 1-1 in the low-spur configuration), sq-plain (the quantizer in the plain loop, for the record) (default mash) |
| --spur-ls-start M | a development aid: plain runs the ls modes' cold starts with ls = 0 (the plain loop's lock and calibration) and takes ls = 1 in their records; ls (default) starts them in ls. Never a sign-off figure (docs/failures/ls-lock-count-race.md) |
| --spur-cancel L | cancellation of the set, a comma list of on, off (default on) |
| --spur-part I/N | only the words with index % N = I (0 <= I < N); prints the cases, not the worst |
| --spur-csv F.csv | each case's spectrum (L in dBc/Hz on log cells), lines and bound to F.csv |
| --spur-merge L | the worst over the spur_case lines of the files in the comma list L (no run) |
| --spur-long L | with --spur-merge or --spur-select: the spur_case lines of long records (files, a comma list), each replacing the short case of its word, mode, cancellation and pump (a long case with no short one is an error) |
| --spur-select F | the words of list F to run long next (the bench spurs, benches/spurs/run.sh): per group (mode, cancellation, pump) those not yet run long whose short case lies within --spur-margin-db of the group's worst (its long records' worst once the mode has any); printed as list F writes them, with a comment line; no run; with one --spur-modes and --spur-short, no other run flag |
| --spur-short L | with --spur-select: the spur_case lines of the short records (files, a comma list; each word must be in F) |
| --spur-margin-db X | with --spur-select: the margin below the worst, dB > 0 (default 1) |
| -h, --help | this list; exit 0 |

## Files (one a block)

| file | block | equations |
|---|---|---|
| fit.h/.cpp | fit reader | `name = value` lines, arrays, `# corner X`; every key checked (below) |
| table.h/.cpp | measured curves | cubic Hermite through every point, with the three-point slope at inner points |
| ring.h/.cpp | kc_ring | f(b, vc) from the table, vc = (v(lfa) + v(lfb))/2, Kvco = df/dvc, the phase integral |
| divider.h | kc_div | counts VCO periods, captures m at its edge, divo high 4 periods, en 2 periods, delay |
| pfd.h/.cpp | kc_pfd | tri-state, reset overlap, static offset as a timing skew |
| pump.h/.cpp | kc_cp | I_up(v), I_dn(v) of the selected half, steered by csel |
| dac.h/.cpp | kc_dac | charge by code (INL in the table), sign, trim ratio, voltage, preset mismatch |
| filter.h/.cpp | kc_lf | two halves (Rz, C1h, C2h, tap Rc/Cc), eq and hold switches, exact between events |
| comparator.h/.cpp | kc_cmp | cala - calb at ref's fall, offset + trim, polarity, seeded noise, delay |
| logic.h/.cpp | kc_logic | the Verilated logic; the vector bit map in this one place |
| loop.h/.cpp | the loop | events, the reference (250 MHz), the runs, the figures; the API `run_case` |
| benchfig.h/.cpp | bench figures | the logic bench's independent figures (below, "Figures the logic bench checks") |
| linear.h/.cpp | linear loop | bandwidth and phase margin at the lock point |
| grid.h/.cpp | the start-up grid | the worst, median and count over 20 us of the grid's runs (below, "The start-up grid") |
| forkpool.h/.cpp | runs in child processes | fork_map: independent runs in N children, the results back in the serial order (the grid's --jobs) |
| kcsim.cpp | command line | flags, errors |
| calruns.sh | calibration design runs | below, "Calibration runs" |

## The equations

Every equation is also written where it is coded.

- **Ring.** f(b, vc) = T_b(vc), where T_b is the table `ring_f_ghz_b<b>` at `ring_vc_v`. It is read as a
  cubic Hermite curve that passes through every point, and its slope at an inner point is the central
  difference that the oscillator bench quotes. Outside the table the curve is extended as a straight
  line, held at a floor of 0.1 T_b(first point). The ring follows vc = (v(lfa) + v(lfb))/2. Its phase
  is the integral of f(vc(t)) dt. Over one interval the model uses f(vc0) + Kvco(vc0)(vc(t) - vc0), and
  it integrates the filter's exact vc(t) analytically. Intervals are at most 1 ns long and are cut so
  that vc moves less than 2 mV in one.
- **Divider.** Output edge k falls at the VCO edge of count Phi_k, and Phi_{k+1} = Phi_k + m_k, with m_k
  the logic's m at that edge. divo rises div_delay_ps after the VCO edge and falls at the VCO edge
  Phi_k + 4 (plus the delay). The DAC's en runs from divo's rise to the VCO edge Phi_k + 2 (plus the
  delay). The time of each count comes from the ring's phase, by Newton's method inside its bracket.
- **PFD.** A ref edge sets up; a divider edge sets dn. Once both are set, both reset t_rst =
  pfd_reset_ps later, so up lasts pe + t_rst and dn lasts t_rst when pe > 0. An edge that arrives
  during the reset is lost. The fit's pfd_offset_ps holds both the pump's own up/down mismatch over the
  overlap (which the pump table already produces) and a timing part. So the PFD sees the divider's edge
  shifted by t_s(v) = pfd_offset_ps(v) - t_rst (I_dn(v) - I_up(v))/I_up(v). With pfd_vc_v in the fit,
  pfd_offset_ps holds one value a point of it (the PFD bench's decks at the control window's points,
  each with the loop's reference edge and kc_div's output edge), read by the table's cubic between the
  points and held at the end points outside them, and v is the voltage of the half the pump is steered
  into at the divider's edge. Without pfd_vc_v (the earlier fits) there is one pfd_offset_ps and t_s is
  taken at 0.35 V. Why (docs/failures/fit-pfd-offset-edges.md): the offset is a timing skew between the
  PFD's two inputs and moves with each edge's shape, and the bench found it moving with the filter
  voltage by more than the pump's static mismatch makes (at ss 2.7 ps from 0.35 to 0.293 V, against
  0.65 ps from the mismatch).
- **Pump.** The current into the half that csel selects is +I_up(v) while up is on and -I_dn(v) while
  dn is on, with v that half's voltage. Both flow during the reset overlap. The current is taken at the
  start of each interval, so pulses are rectangular. The pump's dn is on while the PFD's dn is set OR,
  with the logic's ls (CTRL bit 7, dout[59]: the low-spur configuration, `--lowspur on`), while the DAC's
  en pulse is high (kc_div's en from divo's rise for 2 VCO periods, 4 with w4, at every divider edge
  whatever the code: model/divider.h):

      dn_pump = dn_PFD OR (ls AND en)

  So with ls, for pe > 0 (the reference first) up lasts pe - t_s + t_rst and dn lasts W = en's length
  (2 or 4 Tvco): q(pe) = I_up (pe - t_s + t_rst) - I_dn W, no kink, and the loop settles at
  pe0 = W I_dn / I_up - t_rst + t_s (about +440 ps at 16.4 with the MASH, +930 ps with the quantizer). For
  pe < 0 dn lasts max(|pe| + t_rst, W): flat, a zone the locked loop does not visit. ls = 0 leaves the
  plain loop as it was (tests/model/test_model.cpp "lowspur").
- **DAC.** I = Q_b(code, sink) * dac_trim_ratio[t] * r(v) * (1 + x) / T_b. Q_b is `dac_code_snk_fc` or
  `dac_code_src_fc`, taken at 0.35 V and trim 16, with the INL inside them. r(v) = T_lsb(v)/T_lsb(0.35 V)
  comes from `dac_lsb_*_fc` at `dac_vc_v`. T_b = dac_pulse_ps is the DAC bench's pulse, and x is
  `--dac-mismatch`. The DAC sinks when sgn = 1, into the half that csel selected at divo's rise. It
  flows for en = 2 VCO periods, so Q = I * 2 Tvco, which scales with Tvco like the pump's charge. With the
  logic's w4 = 1 (dout[58], the segmented quantizer's mode, `--modulator sq`) en lasts 4 VCO periods, to
  divo's fall (model/divider.h), and Q = I * 4 Tvco: the code is 63 E/2 there, so the DAC's charge for a
  given E and the gain ratio g are the ones of the MASH mode (gain_ratio's 2 Tvco a pulse over c/63 VCO
  periods a code is the same number as 4 Tvco over 2c/63).
- **Split filter.** The filter has six nodes (lf, z and cal in each half) and C dx/dt = -G x + s. Rz
  joins lf and z, Rc joins z and cal, C2h sits on lf, C1h on z and Cc on cal. eq adds lf_eq_ohm between
  lfa-lfb, za-zb and cala-calb. hold ties lfa, lfb, za and zb each to vmid_v through lf_hold_ohm; vmid's
  own resistance counts as part of lf_hold_ohm. With y = C^(1/2) x and C^(-1/2) G C^(-1/2) = V Λ V^T (one
  Jacobi decomposition per switch state), the modes obey z(τ) = e^(-λτ) z(0) + b τ φ1(λτ), and vc and
  its integral are sums over the modes. This is exact for constant currents: charge is conserved to
  rounding.
- **Comparator.** It samples vd = v(cala) - v(calb) at the reference's falling edge, or with the logic's ls
  (dout[59], the low-spur configuration) at its rising edge, where that period's held dn and DAC pulses are over
  (kc_gaincal's header; the logic then reads q itself at the next fall). q = [polarity
  (vd + v_off + (oss ? +1 : -1) os cmp_os_lsb_mv + n) > 0], with v_off = cmp_offset_mv or
  `--cmp-offset-mv`, and n a seeded gaussian of cmp_noise_mv rms. q is set cmp_delay_ps later and held
  until the next decision.
- **Reference.** 250 MHz. Rising edges clock the PFD, falling edges the comparator. Both go to the
  logic (din[1]).
- **Logic.** Every edge of divo, ref and cfg_clk, and every change of cmp_q, is one `eval()`. After each
  one the model reads m, d, sgn, csel, band, trim, eq, hold, os, oss, lock, cal_done, cal_fail, cfg_err,
  lol and state. The band switches at once. d, sgn and csel are latched at divo's rise, where the DAC
  starts.
- **Linear loop** (bandwidth_mhz, phase_margin_deg). L(s) = Icp Kvco Z(s) / (N s) e^(-s Tref/2), where
  Icp = (I_up + I_dn)/2 from the pump table and Kvco is the ring table's slope, both at the chosen band
  and the lock voltage (the time mean of vc over the run's last quarter), and N is the word. Z = Zh/2, with Zh
  one half including its tap (each period the current lands in one half, and the ring reads the mean).
  The PFD's sampling delay is Tref/2, half a reference period. The bandwidth is where |L| = 1; the
  phase margin is 180 + arg L there. At the docs' numbers (100 uA, 6.9 GHz/V, 16.4) this gives
  4.79 MHz and 59.4 degrees; the 5.0 MHz and 59 degrees in docs/loop.md leave the tap out. Note that
  docs/loop.md writes R = 2 pi fc N / (Icp 2 pi Kvco): that formula drops a 2 pi, because the
  unity-gain frequency is fc = Icp R Kvco / (2 pi N) (the test "linear: bandwidth near ..." checks this).

## The gain ratio g, lock_time_us and cal_error_pct

g is the DAC's charge over the ideal cancellation charge, summed over the DAC codes that the run
actually used, at the trim and the filter voltage v of each reference period:

    g(t, v) = sum_c [n_snk(c) Q_snk(c, t, v) + n_src(c) Q_src(c, t, v)] / sum_c [n_snk(c) I_up(v) + n_src(c) I_dn(v)] (c/63) Tvco

- n_snk(c) and n_src(c) count divider edges with code c, sinking or sourcing, while lock = 1 (all edges
  if the run never locked; codes 1..63 of both signs if it used none).
- Q = I(c, t, v) (1 + x) 2 Tvco is the DAC's charge. It includes the trim and the preset mismatch x
  (`--dac-mismatch`), and the table's INL.
- (c/63) Tvco I_pump is the pump's charge for the error E = c/63 that code c stands for: I_up for a
  sinking code (E > 0, the divider late), I_dn for a sourcing one. With ls (the low-spur configuration)
  the phase error is positive at every edge, so the modulator's charge is the up current's at either
  sign and I_pump = I_up for both (gain_ratio's `ls`).

So g = 1 when the DAC cancels the pump's charge of the modulator's error exactly, for the codes that
occur. It weights each code by how often it is used: the fixture's INL bow (+0.3 LSB at mid-scale)
makes g about 1% higher than its full-scale value. This g is the truth the model computes from the
fit; the calibration never sees it.

- **lock_time_us**: from pll_en's rise to the reference edge that begins the last unbroken stretch
  (running to the end of the run) in which lock = 1 and |g - 1| <= 2% at every period. It prints 1e9 if
  the last period fails either condition (never settled in the run). The run must go on long enough
  after that edge for "stays" to mean something: use --time-us >= 40 for the row.
- **cal_error_pct**: the mean of |g - 1| * 100 over the reference periods of the run's last quarter.
  That covers at least one tracking window of 2048 periods (8.2 us) when --time-us >= 40. The tracking
  toggles between the two trims next to the balance, and the mean covers both.
- **cal_error_max_pct**: the largest |g - 1| * 100 over the same periods.
- **cal_done_us**: when cal_done last rose. **cal_fail_us**: when cal_fail rose (1e9: never). **trim_best** and **g_best**: the trim whose g is nearest 1
  at the lock voltage (the model's truth, for comparison with the trim the calibration chose).
- Other figures: band, trim, os (signed), cal_done, cal_fail, lock, lol, cfg_err and state, all at the
  run's end. vc_lock_v, kvco_ghz_per_v, icp_ua, bandwidth_mhz and phase_margin_deg belong to the lock
  point. pe_mean_ps and pe_rms_ps come from the last quarter: the phase error with the modulator's
  pattern E Tvco taken out, for the loop's own static phase error. g_final is the last period's g.

## Figures the logic bench checks

Printed in a cold start after `g_best`, computed in model/benchfig.cpp (pure functions, tests
"benchfig:" and "loop bench figures:" in tests/model/test_model.cpp) from the model's own ring phase, divider
edges, filter and fit, never from the logic's flags, so that benches/logic/cases.txt can check the logic
against them:

- `fout_ghz`: the ring's mean frequency over the run's last quarter, (phi(t1) - phi(t0)) / (t1 - t0), phi
  the ring's phase (cycles) at the first and last reference rise of the quarter. `fout_err_ppm`: against
  the programmed word, (NINT + FRAC/65536) x 250 MHz (16.4 is 16.39999 in the registers). On the committed
  fits 0.2 ppm at most: the ring's phase at a reference edge is off its ideal by under 2 VCO periods.
- `lock_us`: pll_en to lock's first rise (lock changes at the reference's falling edge, half a period before
  the rise where the series records it; 1e9: never).
- The output enable, the logic's pin oe (dout[60], the issue "A clock an SoC can plug in"; docs/registers.md
  "The output enable"), recorded at each reference rise like lock: `oe_us`, pll_en to oe's first rise by
  lock_us's rule (1e9: never); `oe_falls`, its falls (1 -> 0) after pll_en; `oe_lock_diff`, the recorded
  periods after pll_en with oe != lock (0 in auto, where oe is the sequencer's lock of the same period); `oe`,
  the pin at the run's end. The model reads the pin and nothing else uses it (the model has no output
  buffer). In auto on tt's committed fit at 16.4 (run here, kcsim of this branch): oe_us = lock_us = 3.255,
  oe_lock_diff 0; with `--oe on` oe_us = 0.011 (the domain's release), with `--oe off` 1e9.
- `lock_run`: the good periods in a row, judged by the model, that the lock detector's count covered when
  lock first rose. A reference period (falling edge to falling edge) is good when exactly one divo falling
  edge lies in it and the reference was high at the divo fall before it (the phase window
  [t_ref - 4 Tvco, t_ref + Tref/2 - 4 Tvco) of kc_lockdet.sv; the flag of the edge before because kc_divmon
  passes it through two flops). The detector judges at falling edge j the period that ended at j - 2 (the
  Gray count's synchroniser); its lock rises at j, the sequencer's at j + 1, seen at rise j + 2; the run
  counts back from there and not below the period CLOSE's clear released (the first rise with state 4, less
  2). It equals the count K = 2^lockk_lg (256 at reset) on every committed case.
- `rq_bias_lsb`, `rq_err_max_lsb`, `rq_edges`: code - 63 E over the divider edges in periods with lock = 1,
  its mean, its largest magnitude and the number of edges; code the DAC's signed code (+ sinks), E the
  logic's accumulated error of that edge from the model's running sum of m - N, anchored at R3 = 0 (the
  divider domain leaves reset at divo's second falling edge after pll_en: R3 is that fall's divider edge
  plus 2). With the dither floor(63 E + u) is unbiased and the error lies in (-1, 1); the committed cases
  give -0.017..-0.005 LSB and 0.987..0.997. Meaningful with cancellation on (off, the code is 0). With
  `--modulator sq`: code - 63 E/2, anchored at R11 (the segmented quantizer's pipeline: R0..R10 carry m =
  NINT); at 12.8, 16.4, 19.2 on the tt, ss and ff fits -0.0048..+0.0006 LSB and 0.988..0.995.
- `band_fit`, `band_err` (= band - band_fit), `band_fit_margin`: the band kc_band.sv's rule chooses (binary
  search over 4 bits, a trial passing at count <= W; then the closer of the largest passing band and the one
  above, a tie to the lower; 15 if all pass, 0 if none), applied by an independent C++ computation to the
  model's own count of its divo falling edges in each trial's count window of the last search (the window
  the logic counts: a trial's band first seen at rise ks, counted from falling edge ks + wait - 3 to
  ks + wait + W - 3, wait = 2^bwait_lg, W = 2^bwin_lg, both from register 4). A band the logic did not try
  gets W f(b, v)/(N fref), f the ring table at the search's mean control v; with no search (band_ovr_en)
  every band gets the table at vmid_v, so band_fit then says nothing (check band against the override).
  Why counts and not the ring table at vmid: the hold ties the halves to vmid through lf_hold_ohm while
  the pump keeps acting, so the held control wanders by tens of mV (0.31..0.39 V at tt 14.6) and pulls each
  trial's count toward the window; on the table at vmid the rule disagrees with the logic by one band in 5
  of the 9 words and corners of the bench, and even on the ring's exact frequency in each window the
  decisions lie within 0.5 of a count of their tie, where the integer count decides. `band_fit_margin` is the
  smallest distance of any decision from its tie in counts (0 on every committed case: a trial's count equal
  to W, passing by the rule's <=). The other reading, the band whose control for the target lies nearest
  the window's middle, is not the logic's rule and disagrees with it in 4 of the 9.
- `kvco_fit_ghz_per_v`, `kvco_err_pct`: the fit's ring by a central difference of f(band, v) at the lock
  voltage +-1 mV, and kvco_ghz_per_v's error against it in percent (a different code path from the table's
  slope: 0.04% at most on the committed fits).
- `dac_mis_applied`: the run's DAC current at code 63 (sinking, trim 16, 0.35 V) over the fit's own
  Q_b(63) dac_trim_ratio[16] / T_b, minus 1: the preset mismatch as the run applied it, which must equal
  --dac-mismatch (its sign included).
- `trim_err`: trim - trim_best.

## Runs

- **Cold start** (default). rst_n is pulsed at t = 0. The model writes FRAC and NINT from --fcw
  (NINT = floor, FRAC = round(65536 x rest)), then CTRL = cancel_en | cal_en << 1 (manual = 0, no
  overrides), then every `--reg A=V` in order, then EN = 1 (address 8, the enable that closes the
  configuration: docs/registers.md), then every `--late-write` (refused). pll_en rises at 100 ns and the run lasts --time-us after
  that (40 us unless given: the search ends by 19.4 us with the logic's reset values, and lock_time
  needs the run to go on after it). The filter starts at --v-start (0 V by default) on all six nodes. The ring runs from t = 0 in
  the register's band (while pll_en = 0 the logic gives band and m = nint), so the logic is clocked
  before pll_en too. From pll_en on, the logic sequences settle (hold), band search, close, lock, the
  comparator's offset trim (eq) and the gain windows.
- **The comparator's offset moved** (`--cmp-drift-us T --cmp-drift-mv X`, RunConfig cmp_drift_us/cmp_drift_mv): at T
  us after pll_en the comparator's offset (the fit's cmp_offset_mv, or --cmp-offset-mv) changes by X mV and stays
  there: a drift of the trimmed offset, such as the trim's step over temperature ("The DAC gain calibration",
  section "The offset trim over temperature"). The logic's background re-trim (os_refresh, on from reset) follows it; the model bench
  prints cal_error_osdrift_pct from it.
- **A disturbance** (`--kick-us T --kick-mv X`, RunConfig kick_us/kick_v): at T us after pll_en every
  filter node steps by X mV. At the fixture, 100 mV at 25 us loses lock (lol = 1). The logic holds,
  searches the band again and relocks at 28.3 us, and the calibration resumes (the case "loss of lock
  and recovery").
- **A word change while running** (`--word-at-us T --word X`, RunConfig word_at_us/word_fcw; below).
- **Step mode** (below) is the transistor loop bench's start.
- **The register block's checks** (`--readback`, `--late-write A=V`, `--write-at-us T:A=V`; below).

## The segmented quantizer (`--modulator sq`)

`--modulator sq` sets CTRL bit 6 (sq) in the model's own CTRL write (cold start and step mode; RunConfig::sq):
the logic runs the segmented quantizer (logic/kc_segq.sv) in place of the MASH 1-1, m = NINT - 2..NINT + 3,
E in (-2, +2) VCO periods, w4 = dout[58] = 1 (LogicOut::w4): the DAC's en lasts 4 VCO periods (above, DAC).
The E bookkeeping (E[k+1] = E[k] + m_k - NINT - x) pairs each m with the word that rode along the
quantizer's pipeline with its sample (Logic::word_reg() reads kc_segq's word_o once its v_o is 1). Default
`mash`: the MASH mode's runs are those before the option to the byte (the per-period series of
`--fit tests/cases/model/fit_tt.txt --dac-mismatch 0.05 --cal on` at 16.4, 12.8 and 19.2 compared with cmp).
Cold starts, 5% DAC mismatch, calibration on, 40 us (the committed fits; `build/kcsim --fit F --fcw W
--modulator sq --dac-mismatch 0.05 --cal on`):

| fit | word | lock | lock_time_us | cal_error_pct | trim (MASH's) | pe_rms_ps (MASH's) |
|---|---|---|---|---|---|---|
| tt | 12.8 | 1 | 4.957 | 0.761 | 11 (11) | 2.59 (0.71) |
| tt | 16.4 | 1 | 4.957 | 0.764 | 11 (12) | 1.96 (0.57) |
| tt | 19.2 | 1 | 4.957 | 0.798 | 11 (12) | 1.39 (0.47) |
| ss | 12.8 | 1 | 4.957 | 0.729 | 10 (10) | 2.63 (0.74) |
| ss | 16.4 | 1 | 4.957 | 0.657 | 11 (10) | 1.75 (0.53) |
| ss | 19.2 | 1 | 4.957 | 0.676 | 10 (11) | 1.17 (0.42) |
| ff | 12.8 | 1 | 4.957 | 0.649 | 11 (11) | 2.19 (0.68) |
| ff | 16.4 | 1 | 4.957 | 0.790 | 11 (11) | 1.76 (0.56) |
| ff | 19.2 | 1 | 4.957 | 0.766 | 11 (12) | 1.34 (0.48) |

The calibration needed no change: the same windows, thresholds and trim (the DAC's charge a code doubles
with E's scale, so its balance sits at the same trim), cal_done = 1, lol = 0 in every run. pe_rms_ps (the
residual phase error's rms, locked) is about three times the MASH mode's: the quantizer's noise is
first-order shaped, so its running sum E, the divider's phase error the pump sees, is not shaped (bounded,
up to +-2 VCO periods), where the MASH 1-1's noise is second-order shaped and its E first-order (+-1); the
DAC cancels E to the requantizer's LSB, 2/63 VCO period here against 1/63 (the noise figures: model/noise*.cpp's
section).

## The low-spur configuration (`--lowspur on`)

`--lowspur on` sets CTRL bit 7 (ls) in the model's own CTRL write, with the other CTRL bits (cold start and step
mode; RunConfig::ls): the logic's dout[59] = 1, and the pump's dn current flows while the PFD's dn is set OR while
the DAC's en is high ("The equations", Pump), so the loop settles with every divider edge late by pe0 = W I_dn /
I_up - tr + t_s (W = 2 Tvco with the MASH, 4 Tvco with the quantizer). `--lowspur off` (the default) leaves every
figure and series of the plain loop to the byte (fit_tt 16.4 MASH and fit_ss 12.8 quantizer, kcsim's output and
`--series` against main's build of 1997eb8, compared with cmp; `--noise` at fit_tt 16.4 likewise). g's truth takes
I_up for both signs with ls ("The gain ratio g").

Cold starts on the committed fits, 5% DAC mismatch, calibration on, 40 us (`build/kcsim --fit F --fcw W
--modulator M --dac-mismatch 0.05 --cal on --lowspur off|on`, kcsim built here from 07d8cc9, whose logic captures
the divider's count on ref's rising edge with ls; 2026-12-22). With the logic of 1997eb8 the MASH did not lock at
12.8 and the quantizer at 16.4 (every corner) and 12.8 (tt, ss): docs/failures/ls-lock-count-race.md.

| word | mode | corner | ls off: lock_time_us / cal_error_pct / trim (best) / band | ls on: lock_time_us / cal_error_pct / trim (best) / band | pe_mean_ps, ls on |
|---|---|---|---|---|---|
| 12.8 | mash | tt | 4.961 / 0.43 / 11 (12) / 4 | 4.961 / 0.99 / 13 (12) / 4 | 572.8 |
| 12.8 | mash | ss | 4.961 / 0.68 / 10 (11) / 8 | 4.961 / 0.69 / 11 (11) / 8 | 546.8 |
| 12.8 | mash | ff | 4.961 / 0.80 / 11 (12) / 1 | 4.961 / 0.60 / 11 (12) / 1 | 589.8 |
| 12.8 | sq | tt | 4.961 / 0.76 / 11 (12) / 4 | 39.141 / 2.96 / 11 (12) / 3 | 1200.7 |
| 12.8 | sq | ss | 4.961 / 0.73 / 10 (11) / 8 | 9.377 / 1.44 / 10 (11) / 8 | 1166.3 |
| 12.8 | sq | ff | 4.961 / 0.65 / 11 (12) / 1 | 30.497 / 0.80 / 12 (12) / 1 | 1215.0 |
| 16.4 | mash | tt | 4.961 / 1.41 / 12 (12) / 7 | 4.961 / 0.94 / 12 (12) / 6 | 438.5 |
| 16.4 | mash | ss | 7.201 / 0.68 / 10 (11) / 12 | 4.961 / 1.20 / 12 (11) / 11 | 414.8 |
| 16.4 | mash | ff | 4.961 / 0.80 / 11 (12) / 4 | 4.961 / 1.00 / 12 (12) / 4 | 451.4 |
| 16.4 | sq | tt | 4.961 / 0.76 / 11 (12) / 7 | 15.777 / 0.81 / 11 (12) / 6 | 923.9 |
| 16.4 | sq | ss | 4.961 / 0.66 / 11 (11) / 11 | 35.745 / 1.10 / 11 (11) / 11 | 896.9 |
| 16.4 | sq | ff | 4.961 / 0.79 / 11 (12) / 4 | 1e+09 / 1.19 / 10 (12) / 4 | 934.1 |
| 19.2 | mash | tt | 4.961 / 0.17 / 12 (12) / 9 | 4.961 / 1.02 / 13 (12) / 10 | 365.3 |
| 19.2 | mash | ss | 4.961 / 0.67 / 11 (11) / 14 | 9.313 / 0.64 / 11 (11) / 13 | 346.4 |
| 19.2 | mash | ff | 4.961 / 1.01 / 12 (12) / 6 | 4.961 / 0.70 / 11 (12) / 5 | 382.0 |
| 19.2 | sq | tt | 4.961 / 0.80 / 11 (12) / 9 | 4.961 / 0.64 / 12 (12) / 10 | 782.4 |
| 19.2 | sq | ss | 4.961 / 0.66 / 11 (11) / 14 | 4.961 / 0.71 / 10 (11) / 13 | 764.8 |
| 19.2 | sq | ff | 4.961 / 0.77 / 11 (12) / 6 | 4.961 / 0.81 / 11 (12) / 5 | 801.7 |

pe_mean_ps (ls on) is the closed loop's mean of pe - E Tvco: W I_dn/I_up - tr + t_s with the fit_tt pump at each run's
lock voltage (a by-hand check, linear between the table's points) is 575.0 / 440.0 / 366.6 ps at 12.8 / 16.4 / 19.2
with the MASH (the runs 572.8 / 438.5 / 365.3) and 1204.4 / 929.7 / 782.6 ps with the quantizer (1200.7 / 923.9 /
782.4). The MASH in ls locks and calibrates
as the plain loop does (within a trim step of the best). The quantizer in ls locks at every word but its calibration
settles later at 12.8 and 16.4, and at ff 16.4 not within 40 us (lock_time_us 1e9: a trim two steps from the best
at the end): its window boundary at ref's fall cuts the pump's held dn and the DAC's pulse, which end up to 3.1 ns
after the reference edge (docs/failures/ls-cal-window-boundary.md, with the model's scratch runs: the comparator's
sample moved alone changes nothing; the eq switches moved as well take most of it out). The band differs from the
plain loop's by one at several words (the held dn sinks I_dn W fref on average during the band search, whose hold
leaves the pump acting: the held control sits lower), the lock voltage still inside the window (0.288 .. 0.395 V).

The start-up grid in ls (`build/kcsim --fit F --fcw 16.4 --modulator M --lowspur off|on --grid-seeds 1-20
--grid-mismatch -0.10,-0.05,0,0.05,0.10 --jobs 4`, the committed fits, the build of 01c5e08 on 07d8cc9's logic,
2026-12-22): the worst lock_time_us / cal_error_pct over 100 start-ups (runs over 20 us):

| corner | MASH plain | MASH in ls | quantizer plain | quantizer in ls |
|---|---|---|---|---|
| tt | 7.20 / 1.41 (0) | **1e9** / 1.78 (20, all at +10%) | 7.20 / 0.89 (0) | **1e9** / 1.53 (18) |
| ss | 9.38 / 0.93 (0) | **38.4** / 1.94 (2) | 7.20 / 0.91 (0) | **38.7** / 1.51 (19) |
| ff | 7.20 / 1.01 (0) | 16.7 / 1.70 (0) | 6.11 / 1.01 (0) | **1e9** / **2.13** (59) |

So in ls the rows lock_time (20 us) and cal_error (2%) would be missed by the model at 16.4. Two causes, seen here:
the quantizer's window boundary (docs/failures/ls-cal-window-boundary.md), and for the MASH at tt (every seed at
+10%) a trim that toggles one step above the plain loop's: at seed 2, +10%, 100 us the calibration toggles trims 9
and 10 (plain: 8 and 9), whose per-half residual charge (the series' q_pump + q_dac of the periods with code > 0, a
by-hand check) is +0.0095 fC a period at trim 9 and -0.122 fC at trim 10, so the bang-bang balance lies just above
trim 9, as it should; but the model's g reads 1.0053 and 1.0205 there (plain: 0.989 and 1.004), so trim 10's stretches
break the 2% of lock_time_us's rule. g's truth with ls (I_up for both signs) reads about 0.6% above the per-half
balance: not resolved here (a question for g's definition with ls before these rows are judged in ls).

## The register block's checks (`--readback`)

With --readback (or either write flag) the model reads the eight configuration registers after the power-on
reset (their reset values), runs cfg_clk at 50 MHz from 10 ns after pll_en (as with a word change), makes the
timed writes, and 100 ns before the run's end reads every register (0..11) through the read bus, one cfg_clk
cycle each with no other event between. Added figures:

- rb_bad: registers 0..7 whose stored bits read back unlike what the model wrote before the enable (or the
  reset value); FRAC and NINT against the divider domain's word register (a taken commit moves both);
- en_rb: EN read back (1);
- st_bad: 0 when the status word read back (state, lock, lol, cal_done, cal_fail, cfg_err from STAT, band,
  trim and offset code from LOOP) equals the pins now or at one of the last 30 reference rises (the snapshot
  handshake lags by about 3 reference and 3 cfg_clk periods) and STAT's lock_fail equals (state == 10);
  otherwise the number of fields unlike the pins now (at least 1); st_age: the reference rises back at which
  it matched (0: now);
- lol_flag, werr, cerr, lock_fail, busy: STAT's flags; rd_state, rd_lock, rd_lol, rd_cal_done, rd_cal_fail,
  rd_band, rd_trim, rd_os: the fields read;
- lock_fail_us: pll_en to the first state 10 (FAIL) on the pins (1e9: never).

The cfg_clk ticks split the model's intervals, so a run with --readback is not the same run to the last digit
as one without (the loop's figures of the logic bench's register cases are checked as any other's). Without
these flags nothing changes: the enable write is at t = 0 with the others, and cold-16.4's figures and the
start-up grid at tt on the committed fit are the same to every digit as before the register block (the run of
the issue "A clock for a real clock tree", repair 4). The model's ring has no rails: a band that cannot reach
the word still locks at a control voltage beyond the supply, so the logic bench's lock-failure case is made by
the lock detector (lockk_lg 15, beyond CLOSE's window), not by a band.

## A word change while running (`--word-at-us T --word X`)

At T us after pll_en the model writes FRAC, then NINT, of the word X (NINT = floor, FRAC = round(65536 x
rest), as --fcw) through the register interface (`Logic::cfg_write`, one cfg_clk cycle each, the same
call as the writes before pll_en) while pll_en = 1: the logic stages FRAC and commits {NINT, FRAC} on the
NINT write (logic/README.md, "The word change while running"). The model otherwise clocks cfg_clk only in
its writes; with a change it also gives cfg_clk one idle cycle every 20 ns (50 MHz) from 10 ns after
pll_en on (`Logic::cfg_idle`, event CFG_TICK), so that kc_regs' en_s sees pll_en before the write and the
acknowledge comes back. Runs without --word keep their events and figures (checked against the build before
the change: the same stdout at tt 16.4 for 60 us, at ss and ff 16.0 for 40 us, and in step mode at tt,
band 7, 200 cycles).

**The modulator error E follows the word the divider actually uses.** The model's running sum
E[k+1] = E[k] + (m_k - nint - x) needs, for each divider edge, the word that the m captured there belongs
to. The logic pairs them exactly: m = NINT + y in one register m_q (before the issue "A clock for a real clock tree": wnint_y + y, registered apart), at the same divo fall
from the divider domain's word register wword (kc_logic). The model reads that register through the
Verilated model (`Logic::word_reg()`: kc_logic's `wword` is `/*verilator public_flat_rd*/`, which does
not change synthesis: yosys's log hash is the same with and without it) just before every divo fall,
and uses it for the next edge's increment (Sim::nint_, frac_, x_frac_). So the model adopts the new word
at the very edge the divider does, with no guess of the handshake's latency. A value outside 12.8..19.2
(the register before its first load at the first fall after power-on) keeps the configured word; the
earlier top has no such register and keeps the configured word throughout. Check: after a change the DAC
code stays within 1.5 LSB of 63 E while locked (the model test "word: the DAC code within ..."); with the
word left at the old one the same check is off by 2e5 LSB (run with the update disabled).

Figures added, only with --word: `word_change_us` (T), `word_new`, `relock_us` (from the write to the
start of the last unbroken stretch with lock = 1 and |g - 1| <= 2%: lock_time_us's rule counted from the
write; 1e9: never within the run), `relock_lock_us` (from the write to lock's first rise after it; 1e9:
never), `band_before_change` (at the write), `band_after_change` (at the run's end, the same as `band`),
and `word_in_effect_nint`, `word_in_effect_frac` (the divider domain's word register at the end).
lock_time_us keeps its meaning, from pll_en (so after a change it lies after the change).

Figures (the committed fits tests/cases/model/fit_{tt,ss,ff}.txt, seed 1, --dac-mismatch 0.05, cal on,
--time-us 60, the change at 20 us; `build/kcsim --fit F --fcw A --dac-mismatch 0.05 --cal on --seed 1
--time-us 60 --word-at-us 20 --word B --quiet`):

| corner | change | relock_us | relock_lock_us | band before -> after | trim at the end (trim_best) | cal_error_pct | lock | lol | lock_time_us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16.4 -> 18.2 | 3.293 | 3.293 | 7 -> 9 | 11 (12) | 0.686284 | 1 | 0 | 23.293 |
| tt | 16.0 -> 16.4 | 1e+09 | 3.269 | 5 -> 7 | 27 (12) | 23.0933 | 1 | 0 | 1e+09 |
| ss | 16.4 -> 18.2 | 3.253 | 3.253 | 12 -> 13 | 11 (11) | 0.710014 | 1 | 0 | 23.253 |
| ss | 16.0 -> 16.4 | 3.237 | 3.237 | 11 -> 11 | 11 (11) | 0.710124 | 1 | 0 | 23.237 |
| ff | 16.4 -> 18.2 | 3.237 | 3.237 | 4 -> 5 | 11 (12) | 0.692882 | 1 | 0 | 23.237 |
| ff | 16.0 -> 16.4 | 19.797 | 3.285 | 4 -> 4 | 11 (12) | 0.814928 | 1 | 0 | 39.797 |

The relock is the logic's own sequence with the new word: SETTLE 256 periods (1.02 us), the band search
(1.16 us) and 256 good periods to lock, about 3.24 us, plus the 5 periods the change takes to reach the
sequencer. After 16.4 -> 18.2 the trim the calibration kept is within 2% at the new lock point, so
relock_us = relock_lock_us. **16.0 -> 16.4 is on main's calibration**: at the integer word 16.0 the
modulator gives the calibration no signal and its trim random-walks (the trim at the write: 31 at tt,
11 at ss, 15 at ff), so after the change the tracking (one step a 2048-period window) must walk it back:
at tt it does not get within 2% by 60 us (relock_us = 1e9, the trim 27 at the end), at ff it does at
19.8 us. These two rows will change when the calibration holds its trim without a signal.

## The start-up grid (`--grid-seeds A-B --grid-mismatch L`)

The issue "The calibration at every start-up": a product's calibration must meet its row at every start-up, so
the model bench's lock_time_us and cal_error_pct are the worst over a grid of cold starts, not one run. kcsim
runs one cold start for each mismatch of the list (outer) and each seed of the comparator's noise (inner), with
the other flags as given (--fcw, --time-us, --cal, --reg ...; not --seed, --dac-mismatch, --noise, --step,
--series or --kick-us, which are refused with it), and prints (model/grid.h, grid_stats):
`grid_runs`; `lock_time_us` (the worst), `lock_time_median_us`, `lock_time_over_20us` (the count),
`lock_time_worst_seed`, `lock_time_worst_mismatch`; `cal_error_pct` (the worst mean |g - 1|),
`cal_error_worst_seed`, `cal_error_worst_mismatch`; `cal_done_missing` and `cal_fail_count` (runs that end
without cal_done, and with cal_fail); then for each mismatch K of the list (from 0) `grid_mmK` (its value),
`grid_mmK_lock_worst_us`, `grid_mmK_lock_median_us`, `grid_mmK_lock_over_20us`, `grid_mmK_cal_worst_pct`.
A tie for a worst goes to the first run in the grid's order; the median of an even count is the mean of the
two middle values; a run that never settles counts with lock_time_us = 1e9. --grid-csv writes every run
(mismatch, seed, lock_time_us, cal_error_pct, cal_done, cal_fail, trim, state). Tests: tests/model/test_model.cpp,
"grid:" (known answers, ties in both orders, garbled inputs, the flags). 100 runs take about 27 s of one core
(tt, the committed fit, 2026-12-21).

`--jobs N` runs the grid's cold starts in N child processes (model/forkpool.h, fork_map): child c runs the runs
c, c + N, c + 2N, ... of the grid's order and sends each one's figures back through a pipe as text, its doubles
in C99 hexadecimal (%a, exact); the parent puts them back in the grid's order, so the statistics, their ties and
the csv are those of the serial run to the byte (every run has its own fixed seed). A run that fails fails the
grid with the message the serial run would have printed first (the lowest failing run's; cfg_err's exit status 3
kept); a child that dies or sends a garbled line fails it too, naming the child. The children are reaped by
kcsim, so their CPU counts as the bench's. At tt on the committed fit the 100 runs with --jobs 4 took 8.0 s of
wall (26.8 s of CPU) against 27.8 s one after the other, the grid's figures and csv the same to the byte. Tests:
tests/model/test_model.cpp, "pool:" (the order whatever order the children end in, the lowest failure in both
orders, a child killed or ending early, a result with a newline, kcsim --jobs 3 against --jobs 1 to the byte).

The model bench (benches/model/run.sh) runs its kcsim runs side by side, at most KC_MODEL_JOBS (default 4)
processes at once, the longest first (the start-up grid with --jobs KC_MODEL_JOBS/2, counting for as many), and
reads its rows after all have ended from the same files as before; a failing run fails the bench naming each
failing run's output file. tests/model/test_pool.sh (`make model-pool-test`) runs the bench around a made-up
kcsim: the rows with 4 jobs those with 1, at most 4 processes at once, a failing run named.

The segmented quantizer's rows of the model bench (`--modulator sq`, the issue "The segmented tone-free
quantizer as a second modulator mode"): the same start-up grid in that mode gives `lock_time_sq_us` and
`cal_error_sq_pct` (the worst), with the MASH's companions under _sq names (`lock_time_median_sq_us`,
`lock_time_over_20us_sq`, `lock_time_worst_seed_sq`, `lock_time_worst_mismatch_sq`, `cal_error_worst_seed_sq`,
`cal_error_worst_mismatch_sq`, `cal_done_missing_sq`, `cal_fail_count_sq`, `grid_runs_sq`, `grid_sq_mmK...`);
its noise run as on.txt's gives `jitter_sq_ps` and `cancel_gain_sq_db` with companions (below, "The segmented
quantizer's mode"); one run at 12.8, 16.4 and 19.2 gives `bw_mhz_sq_TAG`, `pm_deg_sq_TAG`, `lock_sq_TAG`,
`lock_time_sq_us_TAG`, `cal_error_sq_pct_TAG`, `band_sq_TAG` for the record. On the committed fits
(KC_FIT_DONE=1, 2026-12-21, the logic with its 8-stage pipeline), tt / ss / ff: lock_time_sq_us 7.197 /
8.285 / 6.109 (median 4.957 / 5.533 / 4.957, none over 20 us; the MASH's 8.285 / 10.397 / 7.197 on the same
fits), cal_error_sq_pct 0.891 / 0.913 / 0.907 (the MASH's 1.407 / 0.817 / 1.013), no cal_fail and cal_done in
all 300 runs; every word run locked.
At tt and ff each word's band and bandwidth are the MASH's; at ss the band search takes the next band down at
16.4 (11 against 12; lock at 0.324 V against 0.292 V, both inside the control window 0.28 to 0.42 V),
bandwidth 5.76 against 5.90 MHz. The whole kcsim part of the bench (both
modes) takes about 90 s of CPU at each corner (tt 89.3 s, ss 90.1 s, ff 90.6 s), 48 to 76 s of wall with
KC_MODEL_JOBS=2 on the shared machine. The whole bench at tt with its own fit (`KC_FIT_JOBS=2 KC_MODEL_JOBS=2 bash
benches/model/run.sh tt`, 2026-12-21, the machine shared): 431 s of wall, CPU 503.2 s in the fit and 94.7 s in
kcsim (47.8 s before the segmented quantizer's runs); the MASH rows the same to the byte as before the
segmented quantizer. Its SQ rows with the logic's first 4-stage pipeline: lock_time_sq_us 7.197,
cal_error_sq_pct 1.192, jitter_sq_ps 1.764; on the same fit with the 8-stage pipeline (KC_FIT_DONE=1):
lock_time_sq_us 7.197, cal_error_sq_pct 0.970, jitter_sq_ps 1.773 (the MASH's jitter_ps 1.382),
cancel_gain_sq_db 30.49 (12.39), ref_spur_sq_dbc -57.5 (-63.5). The SQ's worst calibration error is the
background trim's one-code dither after cal_done, which both modes have (4-stage pipeline, seeds 1..20 at
-5%: 191 trim moves after cal_done with the MASH, 57 with the SQ); at -5% the SQ's trim ends on 19 in 9 of
20 runs (g about 0.986), where the MASH's ends on 20 or 21.

## Step mode (the model-agreement start)

`build/kcsim --fit F --step --fcw 16.39999 --band B --trim 16 --cycles N --series out.csv` starts the
model the way the transistor loop bench does (benches/loop/deck.sh, its steps 1 and 2, the clean start):

- The registers are written with manual = 1 and band, trim and os overrides (band B, trim, os 0),
  cancel_en on and no calibration.
- V0 is the vc at which the fit's ring gives fcw x 250 MHz in band B (`--v0` overrides it: the compare
  bench passes the transistor preset's V0). Every filter node (both halves, their C1 nodes and their
  taps) starts at V0. `--dva-mv X` lowers half a by X, for the older start.
- Time 0 is the bench's snapshot: 1.5 ns after the divo edge before R0, with the ring at f(V0). R0 is
  the next divo edge, and pll_en rises 300 ps before it. R0..R3 are placed where the open-loop preset
  run puts them, nint VCO periods apart at f(V0).
- The reference rises once at R0, R1 and R2 each (pulses 2 ns high: zero phase error in the reset
  cycles, so the pump gives only its reset overlap). It then runs at 250 MHz from pe0 = --step-ps
  (20 ps) before R3, so the divider is 20 ps late at R3. The run holds --cycles reference edges in all.
- The series (`--series`) holds one line per reference edge: `k,t_ref_ns,pe_ps,E,vc_v`.
  - k counts from 0 at R0's edge; R3 is row 3.
  - t_ref_ns is that edge's time.
  - pe_ps = t(divo rise) - t(ref) of the nearest divo edge within 2 ns.
  - E is the modulator's error of that divider edge in VCO periods, the model's own running sum
    E[k+1] = E[k] + (m_k - nint - x). It is anchored at R3 = 0, so R0..R2 carry (3 - k) x, as the
    compare bench reads E from the transistor run's m. pe - E Tvco is then the loop's own step response.
  - vc_v is the ring's control at the reference edge.
  - Tvco for the subtraction is 1/(fcw x 250 MHz).
- The figures are v0_v, dva_v, the linear loop at the lock point, and pe_mean_ps and pe_rms_ps over the
  last 20 cycles. They also include v0_freq_err_ppm, the fit's ring at V0 against fcw x 250 MHz (0 unless
  --v0 is given). With the transistor preset's V0, any error of the fitted ring table shows up there as
  a start off in frequency: 100 ppm is 0.4 MHz, 0.4 ps more phase every cycle until the loop pulls it
  in. Left out, --v0 lets the model start locked in frequency on its own ring, as the transistor starts
  on its own.

At the fixture (tt, band 11, 16.39999), R3 comes 20.15 ps late. pe - E Tvco then runs 19.2, 17.9, ...
12.7 (cycle 8), 10.6 (cycle 9) and reaches -0.7 ps by cycle 43.

**The earlier start** (half a preset lower by dva = Icp (3 pe0 + 6 x Tvco)/(C1h + C2h), the reference
only from 3 Tref + pe0 before R3, the reset cycles 313/215/117 ps late) is what the issue's repair 4
found unclean. The model's first step mode mirrored that start (commit "Model kcsim: fit reader, ..."), and
in it R3 came 30 ps early instead of 20 ps late. The three
reset pulses (58 fC in all) land on C2h of half a first. Before they relax into C1h (Rz C2h = 8 ns) they
speed the ring: a phase advance of about (Kvco/2) Q Rz, 0.16 VCO periods (38 ps) for the first pulse
alone. The preset made up only for the part that stays on C1h.

## The logic's input trace (KC_DIN_TRACE), for the flow's power

With the environment variable KC_DIN_TRACE naming a file, the first Logic of the process (model/logic.h)
writes there one line for every evaluation whose din differs from the last: `t_ps din dout`, the run's
time in ps (the loop sets it before each event; the register writes before the run are at time 0), din
and the dout that followed, in hexadecimal. The flow bench replays it into the routed netlist and checks
dout there (flow/activity.sh; flow/README.md, "Power"). Nothing else changes with it set: kcsim's figures
are the same.

## API (loop.h)

```c++
kc::Fit fit = kc::read_fit("build/model/fit.txt");   // throws kc::FitError with the reason
kc::RunConfig cfg;  cfg.fcw = 16.4;  cfg.dac_mismatch = 0.05;  cfg.time_us = 120;
kc::Result r = kc::run_case(fit, cfg);               // r.ok, r.error, r.fig (Figures), r.s (Series)
```

`Series` holds one entry per reference period k. Each period runs from the reference's falling edge
before rising edge k to the falling edge after it, so every pulse of divider edge k counts in period k.
The vectors:

| vector | content | unit |
|---|---|---|
| t_ref | rising edge k | s |
| pe | t(divo) - t(ref) | s; NaN when no divo edge lies within Tref/2 |
| E | modulator error | VCO periods; in a cold start its constant is removed so that its mean over the last quarter is 0 |
| code | DAC code | + sinks, - sources |
| q_pump, q_dac | charge into the filter in the period | C; q_pump + q_dac is the charge error into the loop |
| vc | ring control at edge k | V |
| vc_avg | ring control, time mean over the period | V |
| vd | cala - calb | V |
| g | gain ratio (above) | |
| band, trim, os, state | logic outputs | os signed |
| lock, cal_done, eq, hold | logic flags | |

`Figures` holds every printed figure (with a word change, RunConfig word_at_us >= 0 and word_fcw, also
word_change_us, relock_us, relock_lock_us and the bands; above). `gain_ratio()` computes g for a code histogram. `fcw_words()` gives the register words. `print_figures()` and
`write_series()` print and write, and `kc::LinearLoop` (linear.h) gives L(f), Z(f), the bandwidth and
the phase margin for the noise part. `run_case` never throws for a bad scenario: it returns ok = false
with the reason.

**make calfail**: `run_case` with `dac_mismatch = 0.40` (beyond the trim's reach of 85..114%) and
`time_us = 80` ends with cal_fail = 1 (the trim reaches 0; `cal_fail_us` gives when the flag rose). The
failure needs fail_n = 4 tracking windows of 2048 periods asking beyond the end after the search. With
the logic's reset values it rises 53.5 us after pll_en at +40% and 45.3 us at -40% (the tt bench fit v2
and the fixture alike). A 40 us run does not show it.

## Figures at the fits (cold start, 5% DAC mismatch, calibration on, 40 us, the logic's reset values)

"tt bench v1" and "v2" are the first two whole fits of the fit benches at tt (`make model CORNER=tt`,
build/model/tt/fit.txt, 06:30 and 06:45 UTC; v2 has the DAC's uniform trim steps and a 1489 Ohm hold).
"ss partial" holds the fit benches' ss pieces (benches/model/fit.sh at ss, its assembly cut short) and
the tt v2 values for the keys that run lacked: DAC voltage and trim tables, comparator offset LSB,
switches and ring noise. "ff partial" is the same at ff, where the DAC code bench failed in ngspice: it
takes the tt v2 DAC tables (codes too), comparator, switches and ring noise. None of these runs is
committed, so none is a sign-off figure. "mixed tt" (earlier runs, below the table) is a development fit: the tt pieces that the fit benches had written (ring, pump, DAC codes,
PFD, divider, filter and switches: `make model CORNER=tt`, partial run) plus the hand-written fixture for
every key still missing (DAC voltage and trim tables, comparator, noise). It is not a bench fit and is
not committed. "fixture" is tests/cases/model/fit_example.txt.

| word | fit | lock_time_us | cal_error_pct | band | trim | cal_done | lock | vc_lock_v | Kvco GHz/V | bandwidth_mhz | phase_margin_deg |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 12.8 | tt bench v2 | 6.16 | 0.52 | 8 | 10 | 1 | 1 | 0.3473 | 5.75 | 5.08 | 59.2 |
| 16.4 | tt bench v2 | 5.99 | 0.54 | 11 | 10 | 1 | 1 | 0.3517 | 6.98 | 4.84 | 59.3 |
| 19.2 | tt bench v2 | 6.04 | 0.39 | 13 | 10 | 1 | 1 | 0.3209 | 9.03 | 5.29 | 59.0 |
| 12.8 | ss partial | 12.54 | 1.31 | 12 | 8 | 1 | 1 | 0.3817 | 4.12 | 4.28 | 59.4 |
| 16.4 | ss partial | 12.30 | 0.37 | 14 | 8 | 1 | 1 | 0.3599 | 5.46 | 4.42 | 59.1 |
| 19.2 | ss partial | 8.10 | 0.47 | 15 | 10 | 1 | 1 | 0.3567 | 6.11 | 4.25 | 59.4 |
| 12.8 | ff partial | 6.10 | 0.29 | 0 | 12 | 1 | 1 | 0.3160 | 6.21 | 4.70 | 56.2 |
| 16.4 | ff partial | 5.99 | 0.48 | 4 | 10 | 1 | 1 | 0.3516 | 7.87 | 4.65 | 56.2 |
| 19.2 | ff partial | 6.04 | 0.66 | 5 | 12 | 1 | 1 | 0.4051 | 9.07 | 4.59 | 56.0 |
| 12.8 | fixture | 6.04 | 0.50 | 9 | 10 | 1 | 1 | 0.3049 | 5.83 | 5.14 | 59.2 |
| 16.4 | fixture | 5.99 | 0.52 | 11 | 10 | 1 | 1 | 0.3500 | 6.90 | 4.79 | 59.4 |
| 19.2 | fixture | 6.03 | 0.51 | 13 | 10 | 1 | 1 | 0.3281 | 8.39 | 4.95 | 59.3 |

(With the logic as it stands: the vote, first window 128 periods. The tt v1 and mixed fits gave 7.0 to
7.2 us with the earlier logic.)

The same runs take 0.06 to 0.4 s of wall time each on one core (20 us: 0.07 s; 140 us with the series:
0.95 s).

- At 16.4 the mixed tt fit's ring gives 4.0999985 GHz in band 11 at 0.351406 V. The transistor loop
  bench's preset found 0.35109 V for the same frequency, and the fit's ring is 536 ppm slow there. So
  the ring of the fit bench and the ring of the loop bench differ by about 0.05% in frequency: their
  loads or conditions are not the same.
- The tt bench fit v1's DAC trim was far from uniform (v2's is uniform: 0.81 to 1.10% a step). Its steps, from dac_trim_ratio, run from 0.15%
  (16 -> 17) to 1.80% (15 -> 16), alternating, and trim 0 gives 0.902, more than trims 1 to 6 (0 -> 1:
  -4.8%). The calibration's tracking toggles across the step at its balance, so that step sets the
  residual.
  - `model/calruns.sh` on v1, the earlier logic's reset values: lock_time_us 19.4 at 0..+-2 mV, cal_error_pct up to
    1.32%, largest 1.98% (at +10%, where trims 6/7 straddle the balance). That is marginal against the
    2% row. At +-5 mV, beyond the comparator trim's 3.7 mV, the runs end 4.5 to 4.7% off.
  - win0_lg = 7: 11.7 us worst, except one run at -0.5 mV (28.3 us) and one at -2 mV (20.0 us);
    cal_error up to 1.01%, largest 1.30%.
  - The non-monotonic step at trim 0 also makes trim_best print 0 at +10%: g(0) is nearest 1.
- `model/calruns.sh build/model/fit_tt_mixed.txt 40` (earlier logic) gives the same picture as the fixture.
  - Reset values: lock_time_us at most 19.4 (11.2 at -5 mV), cal_error_pct 0.50 to 1.19, largest
    1.59%.
  - win0_lg = 7: 11.7 us, 0.59 to 0.92%, largest 1.28%, except at +5 mV beyond the fixture's trim
    range (1e9 in some runs).

## Lock at ss (repair 3), the model's side: an estimate

This is an estimate, not a bench fit. The ring comes from the oscillator bench at ss, quick set (0.20 and
0.50 V only, so the curve is a straight line between them). The filter is the mixed tt fit's, scaled by
the ss spread of 1.2. The pump, DAC and comparator keep their tt values. On this fit, step mode (the loop
bench's clean start, 20 ps at R3, 43 reference edges) gives:

| fit, band | V0 | Kvco GHz/V | bandwidth | phase margin | five-cycle means of pe - E Tvco from R3 (ps) | drift over the last 20 |
|---|---|---|---|---|---|---|
| ss estimate, 14 | 0.380 V | 4.29 | 3.55 MHz | 60.3 deg | 18.7, 12.8, 7.4, 3.5, 1.0, -0.2, -0.7, -0.6 | -1.0 ps |
| ss estimate, 13 / 15 | 0.533 / 0.231 V | 3.80 / 4.79 | 3.14 / 3.90 MHz | 60.4 / 59.9 deg | | |
| mixed tt, 11 | 0.3514 V | 6.97 | 4.83 MHz | 59.4 deg | 17.7, 9.4, 3.6, 0.3, -1.3, -1.5, -1.2, -0.5 | +0.5 ps |

On the ss partial fit (its own ring, pump, PFD, divider and filter), step mode in band 14 gives V0
0.3599 V, Kvco 5.46 GHz/V, 4.42 MHz and 59.1 degrees. The five-cycle means from R3 are 19.5, 13.7, 9.0,
6.0, 4.5, 4.2, 4.4 and 4.8 ps, a drift of +0.2 ps over the last 20. The static offset is +4.5 ps at 43
edges and +6.7 ps at 203.

From a clean start, the loop at the ss band settles well inside the 5 ps drift criterion, even with a
bandwidth 27% lower than at tt (Kvco 4.3 against 7.0 GHz/V, partly made up by the 1.2x resistance). The
RC1 tail is 184 ns at ss against 127 ns at tt. So the ss transistor run's 5.6 ps drift comes from where
it started (charge left on C2h by the unclean start, repair 4), not from the bandwidth. The ss static
offset (-12.7 ps in the transistor run) needs the ss pump table, which this estimate does not have.

## Fit keys used

The fit file holds `name = value` lines, with arrays as space-separated numbers. `#` starts a comment,
and the corner is a comment line `# corner tt` (or ss, ff). Every value comes from a bench at that
corner, with its unit in its name. Every key the model uses must appear exactly once and be numeric;
ring rows must be as long as ring_vc_v and pump and DAC rows as long as their voltage list. The keys:

vdd_v, rspread, cspread (read and checked, not used by the equations: the spread is already inside the
filter's values); ring_vc_v, ring_f_ghz_b0..b15; cp_vc_v, cp_iup_ua, cp_idn_ua; pfd_reset_ps,
pfd_offset_ps, pfd_vc_v (optional: with it, pfd_offset_ps holds one value a point of it); dac_vc_v, dac_lsb_src_fc, dac_lsb_snk_fc, dac_code_src_fc (64), dac_code_snk_fc (64),
dac_trim_ratio (32), dac_pulse_ps (optional: 487.8 ps, 2 VCO periods at 4.1 GHz, if absent);
cmp_offset_mv, cmp_polarity (+1 or -1), cmp_os_lsb_mv (signed, not 0), cmp_delay_ps, cmp_noise_mv; lf_rz_ohm, lf_c1_pf,
lf_c2_pf, lf_rc_ohm, lf_cc_pf, lf_eq_ohm, lf_hold_ohm, vmid_v; div_delay_ps. Any other key is kept and
can be read by name (the noise keys). A fit with the comment line `# subset step` (the fit bench's step
subset) may leave out the cmp_* keys and dac_trim_ratio; kcsim serves such a fit for `--step --trim 16`
and for the loop bench's band search (a cold start with `--cal off`, no DAC mismatch, no --noise, --grid-*,
--reg, --readback, --kick-us, --word, --cmp-drift-us, --cmp-offset-mv or --cmp-noise-mv), in which the trim
stays 16 and nothing reads the comparator, and refuses it for anything else. A fit with the comment line
`# subset spur` (benches/model/fit.sh DIR CORNER spur, the spurs bench's: no ring noise and no pump or DAC .noise
keys) is served for `--spur-set` only, which reads none of those keys (the modulator path's spectrum alone), and
refused for anything else; on such a fit trim_best, g_best and
trim_err (which read the trim table) are not printed. On the model bench's fit at tt (branch model-jobs, from
05b1a16) the band search printed the same figures on the whole fit, on it with the comparator's offset, noise and
delay moved to 7.5 mV, 3 mV and 80 ps, and on it less its 15 comparator, trim-table and noise keys; make
model-test checks the last on the committed tt fit.

tests/cases/model/fit_example.txt is a hand-written fit for tests only. Its header states what comes
from docs/loop.md and what was made up: the bands between 0, 11 and 15, the voltage slopes, the INL bow,
the comparator, the switches, the divider delay and the noise.

## What is an estimate

- **Ring.** f(vc) is linearised within each interval (< 2 mV of vc). The ring reads the mean of its two
  inputs exactly (it is a table at vca = vcb); it is not a table over (vca, vcb). Below the table the
  curve is extrapolated and then held at a floor.
- **Pulses.** Currents are rectangular: taken at the half's voltage at each interval's start (the
  pump) or at en's rise (the DAC). No edge shapes, no charge injection or clock feedthrough except
  what the benches' charges contain.
- **PFD.** The static offset is a timing skew derived from the fit, as above, measured with tanh edges
  of the loop's slopes (the reference's; kc_div's output edge's 10-90% rise), not with the edges
  themselves. The dead zone is whatever the reset overlap makes.
- **Filter switches.** hold and eq are ideal resistors (lf_hold_ohm, lf_eq_ohm), with vmid a stiff
  source behind lf_hold_ohm.
- **Comparator.** Gaussian noise, one draw a decision; no metastability, no kickback.
- **Pump before pll_en.** The pump runs whenever the PFD gets edges; before pll_en the filter moves
  from --v-start.
- **Noise.** Model noise (jitter, spurs, phase noise) is model/noise*.cpp's. The loop here is
  noiseless except for the comparator.

## Calibration runs (review item 1)

### With the logic as it now stands

The current logic decides by a vote over each window's last quarter; its first window is 128 periods
(win0_lg 7) and its offset trim runs 256 periods (oslen_lg 8), the logic owner's change after the runs
further down. `model/calruns.sh FIT 40` runs word 16.4 over offsets 0, +-0.5, +-2 and +-5 mV, DAC
mismatch -10, -5, 0, +5 and +10% and seeds 1..3, with each fit's own comparator noise. The table gives
the worst over mismatch and seed (15 runs an offset). The fits are described in "Figures at the fits".

| fit (comparator noise, offset LSB) | setting | 0, +-0.5, +-2 mV: lock_time_us / cal_error_pct / largest | +-5 mV |
|---|---|---|---|
| tt bench v2 (0.38 mV, 0.119 mV) | reset values (vote, 128) | 12.3 / 0.99 / 1.30 | 1e9 (8.5 to 9.2% off) |
| | vote, first window 256 | 19.9 / 0.53 / 0.77 | 1e9 |
| | majority of 3, 256, offset trim 128 (the earlier design) | 19.4 / 0.69 / 1.30 | 1e9 |
| ss partial (0.94 mV, tt's 0.121 mV) | reset values | 12.3, but 37.1 in 1 of 15 runs (at +-0.5 and -2 mV) / 1.90 / 2.18 | 1e9 |
| | vote, 256 | 20.0, but 36.5 in 1 of 15 (0 and 0.5 mV) / 1.74 / 2.08 | 1e9 |
| | reset values, offset trim 512 | 13.3, but 38.1 in 1 of 15 (-2 mV) / 1.99 / 2.18 | 1e9 |
| | majority of 3, 256 (earlier design) | 1e9: 1 of 15 ends 2.7% off | 1e9 |
| ff partial (tt's comparator) | reset values | 12.3 / 0.84 / 1.14 | 1e9 |
| | vote, 256 | 19.9 / 0.49 / 1.14 | 1e9 |

- **tt and ff.** The reset values meet both rows with margin: lock with the calibration within 2% by
  12.3 us, and a residual below 1% mean and 1.3% at most (the trim's own step).
- **+-5 mV** is beyond the offset trim's reach (31 x 0.12 mV = 3.7 mV) at every corner, and fails.
- **ss.** The ss comparator's 0.94 mV rms noise is the limit. The case that fails (0.5 mV offset, -5%
  mismatch, seed 1) runs like this:
  - The offset trim ends at os = -6 (-0.73 mV): two LSB from the balance, left there by the noise.
  - The first gain window then sees +0.26 mV of signal for a 3% error, against -0.23 mV of leftover
    offset, and moves the trim the wrong way (16 -> 8).
  - The search ends at 15 (-4%), and tracking needs one 2048-period window (8.3 us) a step to reach
    18 at 37 us.
  - Longer offset trims or a longer first window move the failure to other runs; they do not remove
    it.
- **What would.** A comparator quieter at ss (about the tt figure, 0.4 mV rms), or an offset trim
  step finer than the noise can dither (its residual, not the LSB, is what counts here).

The runs below were made with the earlier logic (majority of three, first window 256 periods, offset
trim 128 periods). They are what led to the vote and the 128-period first window.

### Earlier runs (the logic before the vote)

All runs are on the hand-written fixture (tests/cases/model/fit_example.txt: comparator 0.15 mV an
offset LSB, 0.3 mV rms noise, eq switches of 1 kOhm). They are not yet on a bench fit, because none
existed when this was written. Word 16.4, --time-us 40. `model/calruns.sh FIT 40` runs the whole matrix:
offsets 0, +-0.5, +-2 and +-5 mV, mismatch -10, -5, 0, +5 and +10%, and seeds 1..3 (105 runs a setting,
about 25 s). The table gives the worst over mismatch and seed.

| setting | offsets (mV) | lock_time_us (worst) | cal_done_us | cal_error_pct (worst mean) | cal_error_max_pct | cal_fail |
|---|---|---|---|---|---|---|
| logic's reset values (win0_lg 8, wint_lg 11, dump 16, os trim 128, steps 8-4-2-1) | 0, +-0.5, +-2, +-5 | 19.4 | 19.4 | 0.49 to 1.13 | 0.84 to 1.53 | 0 |
| recommended: win0_lg 7 (windows 128, 256, 512, 1024), the rest as reset | 0, +-0.5, +-2, -5 | 11.7 | 11.7 | 0.61 to 0.86 | 0.84 to 1.22 | 0 |
| recommended | +5 (beyond the trim's 4.65 mV: os = -31) | 1e9 (2 of 15 runs end 4.1% off) | 11.7 | 4.1 | 4.5 | 0 |
| recommended, offset LSB 0.2 mV (range 6.2 mV; fixture edited) | 0, +2, +-5 | 11.7 | 11.7 | 0.86 | 1.22 | 0 |
| win0_lg 7, wint_lg 10 | 0, +-0.5, +-2, -5 | 11.7 | 11.7 | 0.67 to 0.96 | 1.22 to 1.53 | 0 |
| win0_lg 7, wint_lg 10 | +5 | 32.5 | 11.7 | 1.46 | 2.51 | 0 |
| win0_lg 6 (windows from 64) | 0, +-2 | 24.5, and 1e9 at +2 | | up to 5.4 | 6.3 | 0 |
| offset trim off (os_ovr_en = 1), win0_lg 7, mismatch -5 and +5% | 0 / 0.5 / 1 and 2 / 4 | 4.9 / 27.7 / 1e9 / 1e9 | | 0.5 / 1.2 / 4.1 / 4.7 to 11.9 | | |

(Rows "recommended" (win0_lg 7, the script's "win0_lg7") and "reset values": the full matrix of `model/calruns.sh`, 15 runs an offset. The
other rows: the same mismatches and seeds at the offsets named, run by hand with `--reg`; the last row
at two mismatches and seed 1.)

The signal: over a locked run at 16.4 the model's mean |E| is 0.331. So 1% of gain error leaves
0.331 x 100 uA x 243.9 ps / 85 pF = 0.95 uV a period on the halves' difference, the review's figure.

What the runs show:

- **Time.** With the reset values, the cold start reaches lock 3.2 us after pll_en: settle 1.02 us,
  band search about 1.2 us, close to lock about 1.0 us. The offset trim ends at 3.8 us. The four search
  windows end at 4.9, 7.0, 11.2 and 19.4 us.
  - Within 2% needs the third window in the worst case: a mismatch whose balance sits one or two steps
    from the search's path, as at -10%, where a wrong decision at trim 28 (+0.4% error, 0.36 mV of
    signal against 0.3 mV rms of noise) costs the fourth window. So lock_time reaches 19.4 us, against
    the 20 us row: no margin.
  - With the first window at 128 periods (win0_lg = 7) the windows end by 11.7 us, and the worst
    lock_time over the matrix is 11.7 us.
  - A first window of 64 periods is too short: early decisions at 5 to 7% error are wrong often enough
    to leave the trim 5% off.
- **Residual.** The tracking toggles between the two trims next to the balance (0.92% a step). The
  mean |g - 1| is 0.5 to 1.1% and the largest is 1.5%, inside the 2% row.
  - The trim at a run's end is often one step from the model's best trim (trim_best): tracking moves
    +-1 every window, so it ends on either side of the balance. Ideal blocks give the same (a linear
    DAC, a flat 100 uA pump, no PFD offset, no comparator offset or noise; fit edited, 60 us): mean
    |g - 1| of 0.42 to 0.51%, ending trims 29/21/11/7 against best 28/22/11/6 at -10/-5/+5/+10%.
    The residual is the trim's own step, not a bias of the comparator's balance.
  - Keep wint_lg = 11 (2048 periods): 1024-period tracking windows let one run at +5 mV wander to 2.5%.
- **Offset.** The offset trim removes offsets within its range (31 LSB = 4.65 mV at the fixture's
  0.15 mV LSB). Across +-2 mV the results match the zero-offset runs decision for decision.
  - At +-5 mV the trim saturates (os = +-31) and leaves 0.35 mV. The reset values' longer first
    windows still tolerate that; the recommended 128-period first window does not, in 2 of 15 runs at
    +5 mV. With a 0.2 mV LSB (range 6.2 mV) the +-5 mV runs match the zero-offset ones. So the
    comparator's offset-trim range must cover the offset: 3 sigma of its input offset below 31 LSB, or
    5 mV needs an LSB of at least 0.17 mV.
  - Without the offset trim, the model reproduces the review's orientation figures in kind: within 2%
    quickly at 0 mV, late or never from 0.5 to 1 mV, never at 2 to 4 mV (4 to 12% error). The trim is
    what makes the calibration independent of the offset, provided its range covers the offset: 3 sigma
    of the comparator's input offset must stay below 31 LSB.
- **Dump.** 16 periods (64 ns) against the differential time constant of the eq switches, Req C1h / 2:
  42 ns at the fixture's made-up 1 kOhm, so a dump leaves e^-1.5 = 22% of the last window's signal.
  This is harmless in the runs above. For a clean dump Req C1h / 2 must stay below 16 periods / 5, that
  is Req <= 300 Ohm with C1h = 85 pF (the circuit's switch decides), or dump_lg = 5 (32 periods; the
  run gave 12.1 us worst lock time and the same residual).
- **A trim that acts the wrong way** (cmp_os_lsb_mv measured negative, as a circuit fault in the
  offset trim's sign would give) moves the model's rows: the offset trim runs to its end (os = +-31).
  At 5% mismatch the run then ends with lock_time_us = 1e9 and cal_error_pct 2.7% at 0 mV offset, or
  12.9% at 2 mV (mixed tt fit below). The fit reader takes the LSB's sign as measured, so such a fault
  shows as a row, not a read error.
- **cal_fail.** At 40% mismatch the trim reaches 0 within the search and cal_fail rises after four
  tracking windows, 50 to 61 us after pll_en (53.5 us with the current logic). The flag works, but slowly. The logic could count the
  search's last windows too, or fail_n could be 2; for `make calfail`, run 80 us.

**Rerun with the measured tt comparator.** A second mixed tt fit carries the comparator of the fit
benches' tt run: offset LSB 0.119 mV (range 31 LSB = 3.7 mV), 0.378 mV rms noise, 54 ps delay, 0.05 mV
offset without mismatch. `model/calruns.sh` on it, worst over mismatch and seed:

| setting | 0, +-0.5, +-2 mV | +-5 mV (beyond the 3.7 mV range) |
|---|---|---|
| reset values | lock_time 19.4 us, cal_error 0.67%, largest 1.28% | 1e9: 4.2 to 5.1% off |
| win0_lg 7 | 11.7 us, except one run at -0.5 mV: 28.3 us; 0.59 to 0.92%, largest 1.28% | 1e9: 8.4 to 9.2% off |
| win0_lg 7, comparator noise 0.1 mV (a stand-in for a vote over many evaluations, below) | 11.7 us; 0.92%, largest 1.28% | 1e9 |

The run at 28.3 us (10% mismatch, seed 3) went wrong in its second window. At trim 8 the error was
+2.3%: 0.56 mV of signal in 256 periods against 0.38 mV rms, and the majority of three evaluations
moved the trim up. After that the search can end no nearer than two steps, and tracking needs one
2048-period window a step. The rule: after a wrong decision at an error of e steps, the remaining
steps (s/2 + ... + 1 = s - 1) leave at least e + 1 steps. So every search window must decide e = 1 step
(0.92%: 0.87 uV x M of signal) reliably. With maj3 and 0.38 mV that needs M of about 700 periods. The
short windows are safe only if the decision's noise is smaller.

**On the bench fits.**
- **tt bench fit, second version** (uniform trim steps of 0.81 to 1.10%; lf_hold_ohm 1489): reset
  values give lock_time 19.4 us worst and cal_error_pct up to 0.69% (largest 1.30%) at 0..+-2 mV.
  win0_lg = 7 gives 11.7 us and 0.60% (largest 0.77%). At +-5 mV, beyond the trim's range, both end
  4 to 9% off.
- **ss partial fit** (the fit benches' ss pieces; the tt DAC trim table, offset LSB and switches).
  The ss comparator's noise is 0.94 mV rms.
  - With the majority of three, the reset values end 2.7% off in 1 of 15 runs at 0 mV, and win0_lg = 7
    ends more than 2% off or late in 8 of 15.
  - With the noise at 0.12 mV (the stand-in for a vote): reset values 19.5 us worst, up to 0.81%
    (largest 1.21%); win0_lg = 7 took 28.3 us in 1 of 15 runs. Its first window of 128 periods, at a
    +2% error (0.26 mV of signal), moved the trim the wrong way.

What these runs recommended (the logic's owner has since made the vote the reset, with win0_lg 7 and
oslen_lg 8):
- **The decision** (a logic change). At a window's end the differential voltage has ramped for M
  periods, so the comparator's evaluations over the window's last quarter all see at least three
  quarters of the final signal, each with its own noise. A vote over those M/4 evaluations (an
  up/down counter) instead of the majority of three cuts the decision's noise by about sqrt(M/4): 8x at
  M = 256. This is needed at ss, where the comparator's 0.94 mV rms makes the majority of three fail
  the 2% row. The 0.1 and 0.12 mV rows above stand in for it.
- **Windows**: keep win0_lg = 8 (the reset value). win0_lg = 7 (word 9399 in register 6) is faster
  at tt (11.7 against 19.4 us worst) but not safe at ss even with a vote. With the reset windows the
  worst lock_time is 19.4 to 19.5 us against the 20 us row: met, with no margin. Margin has to come
  from before the search (settle 1.02 us, band search 1.2 us, lock after 256 good periods, 1.0 us) or
  from fewer search steps.
- **The offset trim's range** must cover the comparator's offset: the tt bench LSB of 0.119 mV gives
  31 LSB = 3.7 mV, and +-5 mV fails.
- Every other register as reset.
- Rerun on each corner's bench fit: `model/calruns.sh build/model/fit.txt 40`.

## Noise and jitter (estimates)

Every noise, jitter and spur figure of kcsim is an **estimate**. ngspice has no periodic noise analysis and
its devices are silent in transient, so the sources come from `.noise` and from the ring's impulse
sensitivity function (the noise benches' keys of the fit file), and the model takes them through the
loop's linear transfer at the lock point. The modulator's own error comes from the model's time-domain run
after lock. No figure here is the jitter of a noiseless transient. Code: model/noise.h (transfer, sources,
integrals, budget), model/spur.h (Welch spectra, line search, reference spur), model/noise_run.h (the two
runs around `run_case`); tests: tests/model/test_noise.cpp (`make model-noise-test`).

### The loop at the lock point

The split filter seen as one filter (the ring follows the mean of the halves, each half takes the whole
current of its period): R = Rz/2, C1 = 2 C1h, C2 = 2 C2h, Rc = Rch/2, Cc = 2 Cch, with the comparator's tap
on the integrating node, as in kc_lf:

    Z(f) = 1/(j w C2) || ( R + 1/(j w C1) || (Rc + 1/(j w Cc)) ),   w = 2 pi f
    L(f) = Icp * Kvco * Z(f) / (j 2 pi f N) * exp(-j 2 pi f Td)       (Kpd = Icp / 2 pi, the ring 2 pi Kvco)
    Td   = Tref / 2 (the PFD samples once a period) + div_delay_ps
    G(f) = L / (1 + L)   from a phase (time) error at the PFD, times N, to the output (low-pass)
    1 / (1 + L)          from the ring's own phase to the output (high-pass)

Kvco is the slope of the ring's table at the run's band and mean control voltage (model/table.h's reading,
the central difference at a table point); Icp = (Iup + Idn)/2 from the pump's table there. bandwidth_mhz is
the lowest f with |L| = 1, phase_margin_deg = 180 + arg L there (arg Z - 90 - 360 f Td, unwrapped).

### Sources

One-sided phase spectra at the output, S_phi (rad^2/Hz); L(f) = S_phi / 2 (dBc/Hz as 10 log10 L).

| source | equation | from |
|---|---|---|
| ring | L_free(f) = 10^(pn/10) (1 MHz / f)^2 (f0 / f_noise)^2 (1 + f_flicker / f); S = 2 L_free abs(1/(1+L))^2 | ring_pn_dbc_hz_1mhz, ring_f_noise_ghz, ring_flicker_corner_hz (ISF and .noise) |
| filter resistors | S_vc = 4 k T R abs(T_R)^2 + 4 k T Rc abs(T_Rc)^2 (T = v(lf) / e for a source in series with each resistor, nodal analysis); S = (Kvco / f)^2 S_vc abs(1/(1+L))^2 | lf_rz_ohm, lf_rc_ohm and the capacitors; T of the corner (tt 25 C, ss 125 C, ff -40 C) |
| pump | each leg's noise reaches the filter only while it is on: up for tr + pe+, down for tr + pe- (pe+ = max(pe, 0), pe- = max(-pe, 0)), duties d_up = (tr + mean pe+) fref, d_dn = (tr + mean pe-) fref; with ls (the low-spur configuration) the down leg is on for max(tr + pe-, W) a period (W the DAC's en, 2 or 4 Tvco), d_dn = mean max(tr + pe-, W) fref (pump_on_times, pump_si_on), and d_up = (tr + mean pe+) fref is then about (pe0 + tr) fref; S_i = in2 ((d_up + d_dn) + (d_up^2 + d_dn^2) fc/f); S = (2 pi N / Icp)^2 S_i abs(G)^2 (with ls Icp is the up current, the loop's gain where it settles) | cp_in_a2_hz (one leg on), cp_flicker_corner_hz, pfd_reset_ps, the run's pe, the run's ls (dout[59]) |
| DAC | on its pulse Tp a period (Tp = 2 Tvco; 4 Tvco with w4 = 1, the segmented quantizer's mode, taken from the runs' w4); white noise in proportion to the cells on, flicker (taken as common to a side's cells: a shared bias) with each side's duty squared: d_snk = Tp fref mean(code+)/63, d_src likewise; S_i = in2_fs ((d_snk + d_src) + (d_snk^2 + d_src^2) fc/f); S likewise | dac_in_a2_hz (full scale), dac_flicker_corner_hz, the run's codes; none with cancellation off |
| modulator | q_err[k] = q_pump[k] + q_dac[k] - Icp (pe[k] - E[k] Tvco): the period's whole charge in the run less the loop's linear answer to the ring's timing error (without the run's pump charge: I(E) E[k] Tvco + q_dac[k], Iup for E > 0, Idn for E < 0); t_eq[k] = q_err[k] / Icp; S_t = Welch PSD of t_eq at fs = fref; S = (2 pi f0)^2 S_t abs(G)^2 | the run's pe, E, pump and DAC charge per period after lock |

Why d for white noise and d^2 for flicker: a noise current gated by a periodic switch of duty d is the
noise times the gate's Fourier series; a white noise folds down from every harmonic, sum of abs(c_m)^2 = d,
while a noise slow against fref passes only through the gate's mean, c_0 = d, so with d^2 (both checked in
the tests on a gated sequence). The pump's measured flicker corners run to tens of MHz, so this matters.

The modulator's sequence is the charge that its pattern leaves in the filter (the pump charge of a divider
edge E VCO periods late, less what the DAC takes out), not the loop's own correction: so it is a source, and
it goes through G once. Taken from the run's pump charge it also keeps what the linear loop leaves out: Iup
against Idn, the pump's current at each half's own voltage, and the calibration's own moves (the windows'
equalising, the trim's steps), so "modulator" here means the modulator and everything the model's
otherwise noiseless loop does around it. From E alone it misses them: at 5% mismatch with calibration off
and cancellation off, where the halves drift apart with no equalising, E alone gives 4.25 ps against 5.28 ps
from the pump charge and 5.32 ps in the time-domain cross-check below; in the three other cases of the test
fit (calibration on or off, cancellation on or off) the three agree within 4%. The Welch PSD of a sequence at fref is the PSD of the equivalent impulse train below
fref/2, so S_t needs no further scaling. Welch: Hann windows (periodic), segments of the smallest power of two
with fref/nseg <= 10 kHz (32768 periods, 7.63 kHz bins, ENBW 1.5 bins), 50% overlap, each segment's mean
removed, one-sided (Parseval: the bins sum to the variance); the length, overlap and segment count are printed
with the figures. The noise run uses 131072 periods after lock and calibration (7 segments).

### Figures

    jitter = sqrt(2 * integral of L(f) df, 10 kHz..125 MHz) / (2 pi f0) = sqrt(integral S_phi df) / (2 pi f0)

the analytic sources integrated on a 400-point-a-decade grid as piecewise power laws (exact for flat and
1/f^n spectra), the modulator over its Welch bins (each bin [f_k - b/2, f_k + b/2] cut to the band).
Uncorrelated sources add in variance.

A cross-check of the modulator path is printed with the figures as a comment: in the model's run (its loop
noiseless but for the comparator) pe - E Tvco is the ring's own timing error at the divider edges, the
loop's response to the modulator's charge error; its Welch spectrum over the same periods and band gives a
time-domain figure for jitter_modulator_on/off_ps. On the hand-written test fit (16.4, 5% mismatch,
calibrated): 0.524 ps against 0.497 ps (cancellation on), 4.38 ps against 4.25 ps (off), within 5%.

- `jitter_ps`: all sources, cancellation on, after calibration (the periods from which lock and cal_done
  hold to the end of the run, 2 us later).
- `jitter_off_ps`: the same run with cancel_en = 0 (the DAC idle: no DAC noise), periods after lock.
- `cancel_gain_db` = 20 log10(jitter_off / jitter_on) (integrated jitter). `cancel_gain_modulator_db`: the
  same for the modulator's part alone (what cancellation itself achieves, the ring's noise left out).
- `jitter_ring_ps`, `jitter_filter_ps`, `jitter_pump_ps`, `jitter_dac_ps`, `jitter_modulator_on_ps`,
  `jitter_modulator_off_ps`: each source alone.
- An ideal calibration: the same runs with each DAC charge divided by the DAC's gain ratio g (model/loop.h),
  so that its mean gain is exactly the pump's; its INL, source/sink asymmetry and the requantizer's error
  stay (noise_run.h, `ideal_cal`).
- `ref_spur_dbc`: the reference spur in narrowband FM. Each period's pump and DAC current i_k(t) from its
  reference edge (PFD: pe >= 0 up on [0, pe + tr], down on [pe, pe + tr]; pe < 0 down on [pe, tr], up on
  [0, tr]; the DAC's charge spread over its pulse [pe, pe + Tp], Tp = 2 Tvco or 4 Tvco with w4 = 1) gives the fundamental
  c1 = (2/Tref) mean_k integral i_k(t) exp(-j 2 pi fref t) dt, the ripple V1 = abs(Z(fref)) abs(c1), and
  ref_spur_dbc = 20 log10( Kvco V1 / (2 fref) ). A steady leakage has no fundamental.
- `frac_spur_dbc`: the largest line of the modulator path's output phase spectrum (cancellation on), from the
  same Welch spectrum: the floor at bin k is the median of bins k-32..k+32 without k-4..k+4; bin k is a line
  if it is the largest within +-3 bins and 10 dB over the floor; its mean square phase P is the sum of
  (S - floor) over k-3..k+3 times the bin width (the Hann main lobe holds more than 99.9% of a line there),
  and dBc = 10 log10(P / 2) (a phase tone A sin: P = A^2/2, each sideband 20 log10(A/2)). With no line the
  printed figure is the detection bound (the smallest line the search would have reported: model/spur.h
  spur_detection_bound_dbc, the threshold over the floor, the Hann window's ENBW and its scalloping loss; "Spurs
  as lines" below), said so in a comment line. This is the noise run's own figure (131072 periods, 7.63 kHz
  bins); the sign-off's frac_spur_dbc row is the bench spurs', from the word set ("Spurs as lines";
  benches/spurs/README.md).
- `frac_spur_max_dbc` = 10 log10(var_mod_on / 2): all of the modulator path's phase variance (cancellation
  on, 10 kHz..125 MHz) taken as one line, an upper bound on any fractional spur there. The line search can
  miss a comb whose lines are as dense as the bins (at 16.4, 26214/65536, the pattern repeats every 32768
  periods: a line every 7.63 kHz, one a bin); the bound cannot.
- `fom_db` = 10 log10( (jitter / 1 s)^2 (power / 1 mW) ) when a power is given (Gao, Klumperink, Geraedts
  and Nauta, TCAS-II 2009).

The phase noise by source (L(f) of each source, totals with cancellation on and off, 40 points a decade)
goes to a CSV (`write_pn_csv`, columns f_hz,ring,filter,pump,dac,modulator_on,modulator_off,total_on,
total_off, comment lines naming the run and the figures); scripts/plot_noise.sh draws it
(docs/plots/phase_noise_CORNER.png) and the cold start from the series CSV (docs/plots/cold_start_CORNER.png);
`scripts/plot_noise.sh --fit build/model/ss/fit.txt` runs kcsim once for both. The committed plots are from
the bench fits of tt and ss (`make model CORNER=...`, each run named in its title), drawn by
`KCSIM=build/kcsim scripts/plot_noise.sh --fit build/model/CORNER/fit.txt`.

### Not modelled

The reference clock's own phase noise and the divider's, PFD's and buffer's jitter; the bias block's noise
except as it is part of the pump's and DAC's measured output noise; the comparator's noise on the loop (it
only moves the trim, which the run includes); the ring's noise from its supply; cyclostationary shaping of
the pump's and DAC's noise beyond their duty (white: d times its PSD; slow: d^2), and the noise of a pulse's
edges; the pump's and DAC's flicker as a corner on their white level; noise folding by the PFD's and pump's
nonlinearity (the modulator's pattern through Iup/Idn is in q_err; the circuit noise is taken linear);
spurs from charge sharing and clock feedthrough (not in the block tables); images above fref/2 (the band
ends at 125 MHz = fref/2). The filter resistors' noise is an addition of this model (not a fit key).

### Until the noise benches exist

The noise keys in tests/cases/model/noise_example.txt are a **fixture** (plausible values, not measured: the
ring at -80 dBc/Hz at 1 MHz from 4.1 GHz, 1/f^3 below 300 kHz; the pump 2e-23 A^2/Hz a leg, the DAC 1e-23 at
full scale, both with 2 MHz corners). A fit or key file with a `# fixture` comment line, or whose comments say
FOR TESTS ONLY (tests/cases/model/fit_example.txt, whose own noise keys are more optimistic: -92 dBc/Hz, 1 MHz
corner), is a fixture, and every figure printed from it says "NOISE KEYS ARE A FIXTURE".

On the test fit with the fixture keys (`build/kcsim --fit tests/cases/model/fit_example.txt --fcw 16.4
--dac-mismatch 0.05 --cal on|off --noise-keys tests/cases/model/noise_example.txt`, tt, band 11, bandwidth
4.79 MHz, margin 59.3 degrees), NOT a bench's figures:

| | calibrated (cal_error 0.45%) | same runs, ideal calibration | --cal off (5.5% left) |
|---|---|---|---|
| jitter_ps (cancellation on) | 3.919 | 3.919 | 3.928 |
| jitter_off_ps | 5.712 | 5.712 | 6.555 |
| cancel_gain_db | 3.27 | 3.27 | 4.45 |
| jitter_modulator_on_ps | 0.498 | 0.497 | 0.564 |
| jitter_modulator_off_ps | 4.187 | 4.187 | 5.279 |
| cancel_gain_modulator_db | 18.5 | 18.5 | 19.4 |
| time-domain cross-check, on / off | 0.524 / 4.38 ps | | 0.577 / 5.32 ps |

(--cal off also runs the cancellation-off run without calibration, so its halves drift apart unequalised:
hence the larger jitter_off_ps and the apparent gain; the row is defined with calibration on.) By source
(calibrated): ring 3.844, filter resistors 0.548, pump 0.153, DAC 0.084 ps; ref_spur_dbc -68.6,
frac_spur_dbc -81.4 (a line at 100 MHz), frac_spur_max_dbc -40.8. With the test fit's own noise keys
(-92 dBc/Hz): the ring 1.04 ps, jitter_ps about 1.29, cancel_gain_db about 10.6. Two things these show, to be
checked on the bench fits: the ring's noise decides cancel_gain_db (at these other sources, 6 dB needs the
ring's jitter at or below about 2.3 ps, about -84.5 dBc/Hz at 1 MHz with a 300 kHz corner); and the
modulator's residue with cancellation on is set by the DAC's 6-bit requantization (white, unshaped: about
0.46 ps in the noise tests' open-loop case, a perfect 6-bit DAC with a one-LSB uniform dither, against
0.50 ps in the model's run with the fit's DAC), not by the calibration's residual.

On the bench fits of `make model CORNER=...` (build/model/CORNER/fit.txt, each made from the working tree
with uncommitted changes to circuits, benches or meas, at commit a99b136 for tt and 8fc8ab4 for ss and ff;
not a sign-off run), 16.4, 5% mismatch, calibration on. Noise keys as measured there: the ring -86.5 (tt),
-83.6 (ss), -89.3 (ff) dBc/Hz at 1 MHz, 1/f^3 corners 176, 80 and 332 kHz; the pump 9.0e-22, 8.6e-22,
9.4e-22 A^2/Hz a leg, corners 95, 119, 67 kHz; the DAC 3.8e-22, 3.7e-22, 3.9e-22 at full scale, corners 26,
31, 19 kHz:

| corner | band | bandwidth MHz | margin deg | jitter_ps | off | cancel_gain_db | ring | filter | pump | DAC | modulator on / off | ref_spur_dbc | frac_spur_max_dbc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11 | 4.84 | 59.3 | 2.26 | 4.78 | 6.5 | 1.80 | 0.55 | 1.01 | 0.52 | 0.52 / 4.27 | -68.2 | -40.5 |
| ss | 14 | 4.42 | 59.1 | 3.02 | 4.53 | 3.5 | 2.64 | 0.56 | 1.08 | 0.48 | 0.66 / 3.47 | -70.1 | -38.4 |
| ff | 4 | 4.65 | 56.2 | 1.84 | 4.95 | 8.6 | 1.33 | 0.52 | 0.92 | 0.53 | 0.48 / 4.65 | -66.1 | -41.3 |

(jitter in ps; each noise run about 2 s of wall time.) The pump is the second source after the ring. The
modulator's residue with cancellation on is the same with an ideal calibration, so it is not the trim's: a
least-squares fit of the cancellation-on charge error to E, separately for E > 0 and E < 0 (a by-hand check
on these runs, not a printed figure), gives slopes of -2.3% and +2.0% of Icp Tvco at tt and -6.2% and
+6.7% at ss, that is a residue of about 2.2% (tt) and 6.4% (ss) of abs(E) Tvco Icp, even in E: the
source/sink asymmetry of pump and DAC together (at ss the DAC's full scale is 24.4 fC sourced against 25.3 fC
sunk, the pump 100.1 against 101.3 uA at the lock point), which one gain trim cannot take out and which is
not shaped (abs(E) is white-like in band), plus the 6-bit requantization (about 0.007 of Icp Tvco rms).

### The low-spur configuration (`--lowspur on`)

With ls (CTRL bit 7; the runs' own dout[59], which must follow --lowspur, else the estimate fails) the pump's dn leg
is held on for the DAC's en, W = 2 Tvco (MASH) or 4 Tvco (quantizer) every period, and the loop settles at pe0 =
W I_dn / I_up - tr with every edge late. The estimate counts it where it acts:
- the pump's noise duty: the up leg on for tr + pe (about pe0 + tr, the run's own pe), the down leg for
  max(tr + pe-, W), about W (against tr each in the plain loop): white noise with d_up + d_dn, flicker with d_up^2 +
  d_dn^2 (PeriodSeries::ls_dn_s, noise.h pump_on_times and pump_si_on);
- the loop's gain: the up current (the slope of the pump's charge where it settles) in place of the mean Icp, in the
  loop's transfer, the linear answer of the modulator's charge and its t_eq;
- the reference spur: the down pulse [pe, pe + max(tr, W)] in place of [pe, pe + tr] (model/spur.h ref_spur).
The modulator's own charge needs no change: the run's pump charge is the closed loop's, with the held dn in it; the
series' period then runs from 0.5 ns before its reference edge to 3.5 ns after it (model/loop.h Series), since with
the quantizer the pulses end up to 3.1 ns after the reference edge, past ref's fall where the plain loop's period ends
(cut there, the quantizer's modulator part read 5.10 ps at tt, 16.4, against 1.35 ps). The linear loop's
bandwidth_mhz and phase_margin_deg (model/linear.h) still take the mean Icp (within 0.1% of I_up at the fits' lock
points).

Figures on the committed fits (`build/kcsim --fit F --fcw 16.4 --dac-mismatch 0.05 --cal on --noise [--modulator sq]
--lowspur off|on`, kcsim built here from 01c5e08, on the logic of 07d8cc9, 2026-12-22; jitter in ps,
10 kHz .. 125 MHz):

| corner | mode | jitter_ps plain / ls | pump plain / ls | modulator on plain / ls | cancel_gain_db plain / ls | ref_spur_dbc plain / ls |
|---|---|---|---|---|---|---|
| tt | MASH | 1.377 / 2.049 | 0.717 / 1.678 | 0.527 / 0.532 | 12.41 / 9.21 | -68.2 / **-35.2** |
| ss | MASH | 1.516 / 2.045 | 0.748 / 1.565 | 0.519 / 0.519 | 10.31 / 7.92 | -71.9 / **-38.8** |
| ff | MASH | 1.265 / 1.983 | 0.652 / 1.657 | 0.506 / 0.516 | 12.84 / 9.33 | -65.7 / **-32.8** |
| tt | quantizer | 1.784 / 2.943 | 0.780 / 2.376 | 1.173 / 1.349 | 30.43 / 26.18 | -60.5 / **-24.1** |
| ss | quantizer | 1.833 / 2.822 | 0.791 / 2.215 | 1.087 / 1.228 | 29.90 / 26.30 | -64.3 / **-27.5** |
| ff | quantizer | 1.659 / 2.918 | 0.717 / 2.335 | 1.109 / 1.435 | 30.70 / 25.90 | -58.1 / **-22.0** |

The jitter in ls stays far inside the row's 16 ps; the pump's part grows 2.1 to 3.3 times (its down leg on for W, 2 or
4 Tvco, against tr: white noise with the duty, its flicker with the duty squared). The reference spur is the cost that
matters: with ls the up pulse [0, pe + tr] and the held down pulse [pe, pe + W] are each 0.4 to 1.3 ns of about 100 uA
and no longer overlap, so their fundamentals at 250 MHz do not cancel: -35.2 / -38.8 / -32.8 dBc with the MASH
(the ref_spur row's -35 dBc missed at tt, by 0.2 dB, and at ff) and -24.1 / -27.5 / -22.0 dBc with the quantizer, from
-58 to -72 dBc in the plain loop (an estimate: the pulses' fundamental through the filter's |Z(fref)| and Kvco,
model/spur.h ref_spur; the transistor loop would show it as the control's 250 MHz ripple).

### The segmented quantizer's mode (`--modulator sq`)

The same estimate, with the runs in the segmented quantizer's mode (CTRL bit 6; the issue "The segmented
tone-free quantizer as a second modulator mode"): the DAC's pulse Tp is the runs' own (the logic's w4,
dout[58], at the end of each run: 4 VCO periods; a w4 that does not follow --modulator fails the estimate), in
the DAC's noise (twice the duty for the same code: twice the white part, four times the flicker part) and in
the reference spur's DAC pulses. The modulator's source needs no change: E is the divider's running error in
VCO periods in both modes (-2..+2 with the segmented quantizer), and the charges are the run's.
The model bench prints it as jitter_sq_ps, cancel_gain_sq_db and companions (benches/model/run.sh). On the
committed fits (tests/cases/model/fit_CORNER.txt; `build/kcsim --fit F --fcw 16.4 --dac-mismatch 0.05 --cal on
--noise` with and without `--modulator sq`, 2026-12-21), jitter in ps:

| corner | jitter MASH / SQ | off MASH / SQ | cancel_gain_db MASH / SQ | modulator on MASH / SQ | same, calibration ideal | DAC MASH / SQ | pump MASH / SQ | ref_spur_dbc MASH / SQ |
|---|---|---|---|---|---|---|---|---|
| tt | 1.377 / 1.784 | 5.75 / 59.2 | 12.41 / 30.43 | 0.527 / 1.173 | 0.527 / 1.050 | 0.484 / 0.572 | 0.717 / 0.780 | -68.2 / -60.5 |
| ss | 1.516 / 1.835 | 4.97 / 57.3 | 10.31 / 29.89 | 0.519 / 1.091 | 0.519 / 1.014 | 0.471 / 0.550 | 0.748 / 0.791 | -71.9 / -64.3 |
| ff | 1.265 / 1.659 | 5.55 / 56.8 | 12.84 / 30.70 | 0.506 / 1.110 | 0.506 / 1.008 | 0.470 / 0.556 | 0.652 / 0.717 | -65.7 / -58.1 |

The segmented quantizer's jitter with cancellation on is 0.32 to 0.41 ps worse than the MASH's at every
corner (the issue's aim, no worse, is not met by this DAC). Where it goes:
- Its running sum is not shaped: the quantizer shapes its noise s to first order, so E = t/2^16 (the blocks'
  states) is a bounded, white-like sequence, where the MASH 1-1's E is first-order shaped. Uncancelled, it
  passes the loop's low-pass: 57 to 59 ps against 5 to 5.7 ps. The DAC takes 30 dB of it, but every part of a
  percent of gain error leaves ten times the MASH's residue.
- The requantizer's LSB is 2/63 VCO period in this mode (63 codes over E/2), twice the MASH's. With the
  calibration ideal (each DAC charge divided by its gain ratio g) the modulator's residue is 1.050 ps against
  0.527 ps at tt (ss 1.014 / 0.519, ff 1.008 / 0.506): the ratio 1.95 to 1.99, the dithered requantization
  error (white, 1/6 LSB^2) of an LSB twice as long. That alone costs about 0.5 ps of the modulator's part; the calibration's own 0.76% residue (tt) adds the rest
  (1.173 against 1.050 ps).
- The DAC's pulse of 4 VCO periods doubles its noise duty: 0.572 against 0.484 ps at tt.
To be no worse the mode needs the MASH's LSB over the doubled range (a 7-bit DAC, 127 codes of Tvco/63 on
2 Tvco) or a requantizer whose error is shaped out of the loop's band; neither is built. The rows' limits
(jitter_sq 16 ps at ss) hold with a wide margin. A by-hand estimate (not a printed figure: a scratch program on
the noise code, the series of a 600 us run at tt on the committed fit, the last 131072 calibrated periods, the
modulator from E alone with each alternative DAC charge at the pump's exact gain, the other sources as run):
the modulator's residue is 1.050 ps with this requantizer (the run's own 1.175 ps with its calibration), 0.527 ps
with a 7-bit DAC (the MASH's 0.517 ps the same way), 0.254 ps with a first-order error-feedback requantizer
(code = floor(31.5 E - a + u), a its last error) and 0.185 ps with a second-order one; the whole jitter 1.705,
1.443, 1.368 and 1.356 ps against the MASH's 1.377 ps as run. The calibration's own residue (about 0.53 ps of
the run's modulator part, sqrt(1.175^2 - 1.050^2): 0.76% of gain on an error ten times the MASH's) stays in
each.
In the same runs the DAC's code follows 31.5 E within the dither (the spread of code - 31.5 E 0.408 LSB rms
about its mean, the MASH's 0.406 against 63 E; |code| at most 57, none at 63); the series' E has its mean over
the last quarter taken out (model/loop.cpp), which in this mode shows as a mean of code - 31.5 E of -0.25 LSB
at tt (the unshaped E's own mean over those 1.7 us), not the requantizer's (rq_bias_lsb +0.0001, anchored at
R11).

### Command line

    build/kcsim --fcw 16.4 --dac-mismatch 0.05 --cal on --noise [--pn-csv F.csv] [--noise-keys F]
                [--power-mw X] [--noise-periods N]

runs the cold start as without --noise and prints its figures, then two more cold starts (cancellation on,
then off) of 40 us + 2 us + N periods (N = 131072 by default; a run that settles later is rerun once,
lengthened by the shortfall, up to 4 ms) and prints the noise figures above, the ideal-calibration ones, and
with --pn-csv the phase noise by source. --noise-keys merges a file's keys over the fit's (the fixture until
the noise benches exist); --pn-csv and --noise-keys imply --noise. On the hand-written test fit both noise
runs take about 2.5 s of wall time each on one core.

### API (noise_run.h, noise.h)

```c++
kc::noise::NoiseRunConfig n;          // periods = 131072 after settling, settle_us = 40, max_bin_hz = 1e4
n.noise_keys = "tests/cases/model/noise_example.txt";   // merged over the fit's keys ("" = the fit's own)
n.power_mw = 0.43;                    // for fom_db (0: not printed)
kc::noise::NoiseRunResult r = kc::noise::noise_from_runs(fit, cfg, n);   // throws "noise run: ..."
kc::noise::print_figures(std::cout, r.budget);            // the run's calibration as it is
kc::noise::print_ideal_figures(std::cout, r.budget_ideal);  // the same runs, calibration ideal
kc::noise::write_pn_csv("pn.csv", r.budget, r.label);     // for scripts/plot_noise.sh --pn
```

`noise_budget(NoiseInputs)` is the same without the runs (the loop, the fit's noise keys, the pump and two
`PeriodSeries`); a missing source (no periods, no noise keys, no pump current), a NaN or negative PSD, a
run shorter than one Welch segment all throw with the source named.

## Spurs as lines (`--spur-set F`, model/openloop.h)

The fractional-spur figures of the issue "The segmented tone-free quantizer as a second modulator mode" say what
they found: a line (frequency, level in dBc) or, where none stands, the bound below which none stands. Every
figure is an ESTIMATE of the model.

The search (model/spur.h): one-sided S_phi in Welch bins (Hann, 50% overlap); the floor F_k at bin k is the median
of the bins k-32..k+32 without k-4..k+4; bin k is a line when it is the largest within +-3 bins and over 10 dB
above F_k; its mean square phase is the sum of (S - F_k) over k-3..k+3 times the bin, dBc = 10 log10(P / 2).
The bound is the smallest line the search reports, at its worst place: a line of mean square P between bins
(delta bins off a centre) puts P W(delta) / (1.5 bin) into its peak bin, W the Hann window's power response
(W(0) = 1, W(1/2) = 0.7205: 1.42 dB), so it is found when P > (10 - 1) F_k 1.5 bin / W(1/2) = 18.74 F_k bin;
the bound is the largest of these over the band (10 kHz .. 125 MHz), so that no line above it stands anywhere
there. A line below the bound can still be found where the floor is lower. (The earlier bound took the
threshold's whole level over 7 bins, (10 - 1) F 7 bin: 5.7 dB above this one and no longer the smallest line.)

The records: a bound of -70 dBc needs bins of a few hundred hertz, segments of 2^20 periods, and the closed loop
costs about 30 us a reference period. So `--spur-set F` runs for each word of the list F a cold start (the
run's flags: --time-us, --dac-mismatch, --cal, --seed) in each mode (--spur-modes mash,sq) and cancellation
(--spur-cancel on,off), and at its end (RunConfig::at_end) the same Verilated logic runs on with only its divider
clock stepped (the reference domain frozen: trim, offset and band as calibrated), --spur-periods periods
(default 2^21); each period's m, d, sgn, csel, w4 and ls recorded (ls: the logic's dout[59]; it must follow the mode's CTRL ls at every edge, else the run fails). E[k+1] = E[k] + m_k - (NINT + FRAC/65536),
anchored so that csel = (E >= 0) at every edge (the least multiple of 2^-16 that does it), and every code checked
against it (floor(63 E / s + u) for a u in [0, 1), s = 2 with w4; 0 with cancellation off): a record that
disagrees fails the run. Then, per pump case:

    pe[k] = pe0 + Tvco (E[k] - mean E)
    q_pump(pe) = I_up (pe + tr) - I_dn max(tr, W) (pe >= 0),  I_up tr - I_dn max(tr - pe, W) (pe < 0)
    W = 0 (the plain loop), (w4 ? 4 : 2) Tvco with ls[k] (the logic's dout[59]: the pump's dn held for the DAC's en)
    q_dac[k] = I_dac(|code|, sgn, trim, vc) (w4 ? 4 : 2) Tvco          (model/dac.h)
    pe0: mean(q_pump + q_dac) = 0 (Newton in a bracket, bisection where the slope is zero: q is non-decreasing in
         pe0, flat for -(W - tr) < pe < 0 with ls); with ls pe0 is about W I_dn / I_up - tr and every pe > 0
    q_err = q_pump + q_dac - Icp (pe - E Tvco),  t_eq = q_err / Icp,  S_phi = (2 pi f0)^2 S_t |G|^2
    (with ls Icp = I_up: the loop's gain where it settles, every edge late)

(model/noise.h modulator_charge and the modulator path of the noise estimate), Welch over --spur-segment
(default 2^20: 238 Hz bins, 3 segments of the default record) and the search. Pump cases (--spur-pump nominal,3sigma): the fit's currents at the lock voltage;
3sigma, the same mean current with I_dn / I_up set so that the static offset tr (I_dn - I_up) / I_up moves by
--spur-3sigma-ps (the model bench's constants: benches/model/spur_shift.sh).

Output: a comment and a line a case,

    spur_case = WORD NINT FRAC MODE CANCEL PUMP KIND F_HZ DBC BOUND_DBC LINES PE0_PS

(KIND line or bound; DBC the line's level or the bound), and the worst over the set per mode and cancellation:
frac_spur_dbc (mash, on), frac_spur_sq_dbc (sq, on: the quantizer in ls), frac_spur_lin_dbc (lin, on: the MASH in
ls), frac_spur_sq_plain_dbc (sq-plain, on), and with cancellation off the same with _off (frac_spur_off_dbc, ...), each with
_worst_word, _worst_frac, _worst_hz, _worst_pump (0 nominal, 1 3sigma), _is_line (1 a line, 0 a bound) and
_words: the largest of (the line's level where one stands, else the bound) over the words and pump cases; equal
levels, the first. `--spur-part I/N` runs the words with index % N = I and prints only the cases;
`--spur-merge F1,F2,...` prints the worst over the cases of those files (with `--spur-long G1,...` each long
record's case in place of the short case of its word, mode, cancellation and pump); `--spur-select F --spur-modes M
--spur-short F1,... [--spur-long G1,...] [--spur-margin-db X]` prints the words of F to run long next (the spurs
bench's selection, docs/spurs.md "The sign-off's set"); `--spur-csv F` writes each case's spectrum (L in dBc/Hz on
100 cells a decade), lines and bound.

Checked (tests/model/test_spur.cpp, `make model-spur-test`): the window's response against its DFT; on a flat
spectrum the bound is 18.74 F bin, a line 0.2 dB above it halfway between bins found (its level within 0.5 dB)
and 0.2 dB below not; lines of known level at a bin centre and between bins through Welch within 0.5 dB; white
noise of known level gives no line and the bound near its level's; garbled spectra, lists and case lines fail;
the record-to-spectrum path on a synthetic tone (20 log10(pi A |G|) dBc within 0.5 dB; pe0 = the static offset
for a constant E; the DAC's charge with its sign and pulse length); the live logic on open loop at 16.4 and
16.002 (codes and csel agree with E, mean m = the word, |E| < 1), a record one edge off caught; and the open loop
against the closed loop at 16.4 (fit_tt, 5% mismatch, calibration on, nominal pump, 131072 periods, 32768-period
segments): the modulator path's phase variance +0.05 dB, by decade -0.55 / +0.11 / -0.41 dB from 10 kHz, 100
kHz, 1 MHz, and -4.0 dB from 10 MHz (where the path lies 15 dB under its in-band level).

What the open loop leaves out: the loop's response to its own residual (the ring's timing error that the residual
charge makes moves pe, and through the pump's nonlinearity folds again), the filter's ripple on the pump's and the
DAC's currents (taken at vc), the split filter's halves (each half's voltage for the pump and the DAC: the
likely cause of the 4 dB above 10 MHz), and a frozen reference domain (no trim or offset update during the
record). The figures for the word set, both modes and pump cases: docs/spurs.md (`make spurs`).
