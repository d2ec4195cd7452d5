# benches/duty: the duty-cycle mismatch bench (ring and buffer at 4.8 GHz, fixed seeds)

    make duty CORNER=tt|ss|ff       build/duty/CORNER/ (KC_RUNDIR=DIR for another folder)
    KC_WIRESCALE=2 make duty ...    every wire load doubled

The specification's rows duty_low (mean - 3 sigma at least 46%) and duty_high (mean + 3 sigma at most 54%):
the duty cycle of the buffer's output at 4.8 GHz, oscillator and buffer, over fixed-seed mismatch. A command
bench for the sign-off command (`bash benches/duty/run.sh`, cells kc_ring, kc_buf and kc_div, as the
oscillator bench): the corner from SIGNOFF_CORNER, the models, temperature, vdd and corner parameters from
$SIGNOFF_HEADER, the leaf subcircuits from $SIGNOFF_NETLIST, run folder $SIGNOFF_DIR. By hand it writes the
header with scripts/header.sh and collects circuits/kc_ring.sp, kc_buf.sp and kc_div.sp itself. It is not in
the sign-off configuration at this commit (that is the lead's); the entry it is written for:

    [[bench]]
    name = "duty"
    command = "bash benches/duty/run.sh"
    cell = ["kc_ring", "kc_buf", "kc_div"]
    minutes = 10

Any failed ngspice run (exit status, "aborted", "timestep too small", an error line, an unknown model, no data
after the reruns below), a failed draw or a failed measurement stops it with a non-zero exit status and a
message; a seed that fails fails the bench (never a skip). Checked once by hand: a netlist whose kc_buf names an
unknown model flavour stops it with exit status 1 ("no kick started the ring").

## The deck

Open loop, as the oscillator bench's table (benches/osc/table.sh): kc_ring with vca = vcb = vc, its band pins
held by DC sources (bench stimuli at the block's boundary); kc_buf on op/on, its output loaded with 10 fF plus
one wire load; kc_div's input stage on op/on, extracted from the netlist's own kc_div by
benches/osc/div_front.sh; 0.15 fF x wirescale x cspread on op and on; each block on its own supply. Trap, KLU,
a largest step of 3 ps (69 points a 4.8 GHz period; at tt, 5.05 GHz, the duty at out over 4 periods was
49.153 / 49.144 / 49.109 / 49.094% at 1 / 2 / 3 / 4 ps: 3 ps is 0.04% from 1 ps). Reruns, each noted in
reruns.txt: an operating point that fails with `.options noopiter`, a KLU deck that fails with the sparse
solver, a "timestep too small" at 2 ps. The duty is `kcmeas freq`'s duty_pct on v(out) at vdd/2 (meas/README.md).

## The steps (all counted, none timed)

1. **The operating point for 4.8 GHz, found at every run** (no table of codes, so a new kc_ring with the same
   ports runs unchanged). Open-loop transients, each started from the last time point of the run before (the
   first from a kick: op and on held apart at the operating point, kicks 1:0, 0.6:0.4, 0.7:0.3 times vdd, 3 ns;
   the others 1.5 ns), the frequency over the last 5 periods: band 15 at the control window's centre (0.35 V);
   if it reaches 4.8 GHz, a bisection over the code for the lowest band that does (4 runs), then of it and the
   band below, the one nearer 4.8 GHz in ratio; then the secant rule on vc, clipped to the **control window
   0.28 to 0.42 V** (the design constant of the issue "Analog margins"; benches/osc/window.sh still holds the
   older 0.20 to 0.50 V at this commit), until the frequency is within 0.2% of 4.8 GHz (at most five steps). If
   the window's end is reached first, the bench runs at that end, prints at_target = 0 and says so on stderr.
2. **The nominal run**: the same deck, no mismatch, from the last search run's final state, DUTY_SKIP = 1
   period dropped and DUTY_CYCLES = 2 counted (the transient lasts 5 periods of the search's frequency; 2, 4
   and 8 before 2026-12-20: run.sh's comment beside the settings gives the change's effect):
   duty_nominal_pct, freq_ghz, and the buffer's supply power over the counted periods (buf_power_mw, from
   `kcmeas charge` on i(vs_buf), the 10 fF load included).
3. **One transient a seed**, seeds 1 to 20, the same deck, start and counts, with the draws of that seed on
   every transistor of kc_ring (keys xring.DEVICE) and kc_buf (xbuf.DEVICE), written into a copy of the netlist
   by scripts/mismatch-draws.sh: the comparator bench's generator (benches/cmp/mismatch.sh --apply) in one gawk
   process, whose netlist is byte for byte the comparator script's applied once to each subcircuit
   (tests/mismatch/test_draws.sh, `make draws-test`, part of `make test`: seeds 1, 2 and 17 on kc_ring and kc_buf,
   seed 5 on kc_cmp, the comparator selftest's pinned draw, bad inputs); the design note "Mismatch and noise: how the project applies the specification", section Mismatch:
   sigma_i = 15 mV x sqrt(20 nm / (nfin x m x L)), keyed by seed and hierarchical name, so a netlist edit never
   reshuffles the other devices' draws). Each seed's netlist and its draws (seeds/netlist_S.sp.draws,
   "key sigma_mv delvtrand_mv") stay in the run folder. The duty settles within a period of the start: seed 3 at
   tt (former buffer) read 49.764, 49.787, 49.807, 49.794, 49.765% in periods 1 to 5.
4. `kcmeas spread` over the seeds (meas/sub_spread.cpp, tests in tests/meas/test_spread.cpp): mean, sample
   sigma (n - 1), mean - 3 sigma, mean + 3 sigma.

Printed ("name = value"): duty_mean_pct, duty_sigma_pct, duty_low_pct, duty_high_pct, seeds, freq_ghz (the
nominal run's measured frequency), band, vctrl, at_target, duty_nominal_pct, buf_power_mw. In the run folder:
seeds.csv (seed, duty, frequency), search.txt, figures.txt, cpu.txt (user and sys of every ngspice run).
DUTY_SEEDS (20 at least), DUTY_SKIP, DUTY_CYCLES and KC_TMAX are development overrides, refused under the
sign-off command.

## Results (schematic, ngspice; runs of 2026-12-19, seeds 1..20)

The bench as committed here (2 periods dropped, 4 counted, draws by draws.sh). Before: kc_buf of the previous
issue (14 transistors, rvt, cross-coupled pair; commit 1e833a3's circuits/kc_buf.sp, given as the netlist).
After: this branch's kc_buf (10 transistors, commit ea9adb0). Each row is a development run of
`bash benches/duty/run.sh CORNER` with the bench of commit ae5f794, recorded in that commit. The ring is the previous issue's kc_ring in both. (The run folders are outside
the tree and are not kept.)

| corner | kc_buf | band, vctrl (V), freq_ghz | duty nominal (%) | mean (%) | sigma (%) | low (%) | high (%) | buffer power (mW) | ngspice CPU (s) | bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 12, 0.3770, 4.8025 | 49.31 | 49.33 | 0.280 | 48.49 | 50.17 | 0.0364 | 30.9 | 33.8 |
| ss | before | 15, 0.3566, 4.8092 | 49.35 | 49.36 | 0.355 | 48.30 | 50.43 | 0.0324 | 28.5 | 30.4 |
| ff | before | 7, 0.3547, 4.8032 | 49.00 | 49.01 | 0.244 | 48.28 | 49.74 | 0.0418 | 42.2 | 45.1 |
| tt | after | 13, 0.3235, 4.7984 | 50.00 | 50.00 | 0.197 | 49.41 | 50.60 | 0.0389 | 26.4 | 29.3 |
| ss | after | 15, 0.3578, 4.8088 | 49.92 | 49.93 | 0.213 | 49.29 | 50.57 | 0.0344 | 28.0 | 29.9 |
| ff | after | 7, 0.3553, 4.8034 | 50.05 | 50.05 | 0.183 | 49.50 | 50.60 | 0.0459 | 34.2 | 37.2 |
| ss, wirescale 2 | after | 15, 0.4200 (window end), 4.7228 | 49.92 | 49.92 | 0.214 | 49.28 | 50.56 | 0.0350 | 27.7 | 29.6 |

Every row meets duty_low (46%) and duty_high (54%) with more than 3.4 points of margin, before and after. At ss
with every wire load doubled (`KC_WIRESCALE=2 bash benches/duty/run.sh ss`, one of the same development runs) today's ring does not reach 4.8 GHz inside the
control window: band 15 gives 4.722 GHz at 0.42 V (at_target = 0, said on stderr); the duty there is the row's
figure. That is the ring's range (the ring is redesigned in this issue by another part), not the buffer's.

CPU: "ngspice" is the sum of user + sys of the bench's ngspice runs (cpu.txt: 24 to 29 runs, 3 to 8 search
runs, the nominal, 20 seeds), two at a time; "bench" is bash `times` for the bench's children (ngspice, kcmeas,
gawk). On this shared 8-core machine the same deck's CPU moved by up to 30% between runs of the day. Within the
1.5 CPU-minutes a corner that CI allows a command bench.

An earlier form of the bench (3 periods dropped and 6 counted, 11-period transients; the draws by
benches/cmp/mismatch.sh --apply, about 0.6 s of bash a seed) gave the same figures within 0.01 points (after: mean
50.01 / 49.93 / 50.05%, sigma 0.199 / 0.214 / 0.182%; before: sigma 0.280 / 0.354 / 0.247%; development
runs of the bench of commit 8ddb8b8, recorded in that commit) for 49 to 78 s a corner. Counting 4 periods after 2 instead of 6
after 3 moved no seed's duty by more than 0.019 points (tt, after, the 20 seeds' waves re-measured).

## The buffer (kc_buf, this issue)

Sensitivities: +1 sigma (the convention's sigma of that device) of delvtrand on one device at a time, from the
nominal run's deck and start (tt; the earlier form's nominal runs before and after, recorded in commit 8ddb8b8, 3 periods dropped and 6 counted), duty change in points of %; the square root of the sum
of squares over the buffer's devices estimates the buffer's share of sigma (development scripts outside the tree,
not kept; recorded in commit 8ddb8b8):

| device (before) | sigma (mV) | d duty | device (after) | sigma (mV) | d duty |
|---|---|---|---|---|---|
| Ni1n (ip, nmos 3) | 8.66 | -0.177 | Ni1n (ip, nmos 3) | 8.66 | -0.108 |
| Ni1p (ip, pmos 4) | 7.50 | +0.177 | Ni1p (ip, pmos 4) | 7.50 | +0.111 |
| Ni2n (in, nmos 3) | 8.66 | +0.074 | Ni2n (in, nmos 3) | 8.66 | +0.095 |
| Ni2p (in, pmos 4) | 7.50 | -0.049 | Ni2p (in, pmos 4) | 7.50 | -0.104 |
| Nc1n / Nc1p (4 / 5) | 7.50 / 6.71 | +0.094 / -0.091 | Nc1n / Nc1p (4 / 5) | 7.50 / 6.71 | +0.031 / -0.023 |
| No1n / No1p (12 / 16) | 4.33 / 3.75 | -0.079 / +0.066 | No1n / No1p (6 / 8) | 6.12 / 5.30 | -0.032 / +0.015 |
| Nx1n, Nx1p, Nx2n, Nx2p (1 fin) | 15.0 | +0.010, -0.022, -0.034, +0.083 | Nf1n / Nf1p (7 / 8) | 5.67 / 5.30 | -0.028 / +0.032 |
| Nd1n / Nd1p (dummy) | 7.50 / 6.71 | -0.002 / -0.004 | | | |
| buffer, root sum of squares | | 0.326 | buffer, root sum of squares | | 0.219 |

The ring's own share (after, tt): its 35 stage, latch and footer devices give 0.098 (root sum of squares; the
largest Nm4pn +0.036, Nm4nn -0.030); the band switches and bit inverters were not run one by one.

Before, the input inverter on ip set the duty with about twice the weight of the one on in (out came from xa
alone; the weak cross-coupled pair balanced the halves only in part), and the nominal sat 0.7 to 1.0 points
low. After, each half drives out through its own path (kc_buf's header), so the two input inverters weigh
alike, every device is slvt, and one fin of path B's nmos centres the nominal. Attempts at tt (buffer root sum
of squares; nominal duty), recorded in docs/failures/buf-duty-one-half.md and
docs/failures/buf-long-input-devices.md. The rows down to "every device slvt" each ran the whole bench with
that buffer (band 12 near 0.377 V for the rvt ones, band 13 near 0.323 V for lvt and slvt) and their
sensitivities from that run's nominal deck; the rows below it took the all-slvt run's deck and start (band 13,
0.3235 V) with the buffer swapped in; the kept one then ran the whole bench (the table above):

| attempt | sum of squares (%) | nominal (%) | input (fF, tt) | kept? |
|---|---|---|---|---|
| before (rvt, pair 1/1, out from xa) | 0.326 | 49.31 | 0.381 | - |
| pair 2/2 | 0.352 | 49.65 | | no: the stronger pair raised in's weight |
| a second pair between xc and xd and a dummy output inverter | 0.315 | 49.82 | | no |
| input inverters rvt 2/3 at l=56n | 0.482 | 48.70 | 0.450 | no: slower input edges |
| input inverters rvt 2/3 at l=40n | 0.427 | 49.00 | 0.371 | no |
| every device lvt | 0.285 | 49.13 | 0.408 | no |
| every device slvt | 0.257 | 49.20 | 0.435 | in part |
| slvt, second pair and dummy output | 0.244 | 49.70 | 0.435 | no |
| slvt, input l=32n | 0.230 | 48.81 | 0.548 | no: 44% more input |
| slvt, both halves to out (6/8 and 6/8), pair kept | 0.229 | 50.21 | 0.435 | no: the pair adds its own mismatch |
| the same without the pair | 0.218 | 50.21 | 0.435 | yes, then centred |
| without the pair, path B nmos 7 | 0.219 | 50.01 | 0.435 | **kept** |

The input capacitance on each ring output (charge drawn from an ideal source over a full swing / vdd, the other
input swinging the other way, 40 ps ramps, out loaded as in the bench; a bench stimulus at the block's
boundary, by hand): 0.381 / 0.343 / 0.442 fF before and 0.435 / 0.386 / 0.512 fF after at tt / ss / ff
(+14.0 / +12.6 / +15.6%, inside the 20% the ring's design allows); ip and in alike.

The new buffer's load on the ring, seen by the oscillator bench (`bash benches/osc/run.sh CORNER` on this
branch, build/osc/CORNER in the worktree; the previous figures from the oscillator bench's README): tt fmin
1.655 GHz (1.656), fmax 7.607 GHz (7.621), overlap 21.84% (21.8); ss fmin 0.975 GHz (0.975), fmax 5.379 GHz
(5.388), overlap 16.84% (16.8). ff was not rerun.
