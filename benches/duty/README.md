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
held by DC sources (bench stimuli at the block's boundary); kc_buf on op/on, its enable en tied on (vdd: since
the issue "A clock an SoC can plug in" kc_buf gates its output; the gate bench, benches/gate, measures the gate), its output loaded with **50 fF**
plus one wire load (0.15 fF x wirescale x cspread; a clock-tree root buffer's input and about 100 um of wire,
the load kc_buf is designed for; 10 fF before the issue "A clock for a real clock tree"), and in a second set of runs with 100 fF plus the wire
load, the margin; kc_div's input stage on op/on, extracted from the netlist's own kc_div by
benches/osc/div_front.sh; 0.15 fF x wirescale x cspread on op and on; each block on its own supply. Trap, KLU,
a largest step of 3 ps (69 points a 4.8 GHz period; at tt, 5.05 GHz, the duty at out over 4 periods was
49.153 / 49.144 / 49.109 / 49.094% at 1 / 2 / 3 / 4 ps: 3 ps is 0.04% from 1 ps). Reruns, each noted in
reruns.txt: an operating point that fails with `.options noopiter`, a KLU deck that fails with the sparse
solver, a "timestep too small" at 2 ps. The duty is `kcmeas freq`'s duty_pct on v(out) at vdd/2 (meas/README.md).

## The steps (all counted, none timed)

1. **The operating point for 4.8 GHz, found at every run** (no table of codes, so a new kc_ring with the same
   ports runs unchanged; since the issue "A clock an SoC can plug in" in scripts/ring-search.sh, which the gate
   bench shares, moved there unchanged). Open-loop transients, each started from the last time point of the run before (the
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
   `kcmeas charge` on i(vs_buf), the 50 fF load's charge included); then the same deck and start with 100 fF:
   duty_nominal_100f_pct, freq_100f_ghz, buf_power_100f_mw. The 100 fF runs start from the search's state at
   50 fF; one dropped period settles them: the nominal at tt read 50.154% over periods 2 and 3 and 50.154% over
   periods 4 to 6 (a development run of the same deck, not kept).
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
   Then each seed's netlist again at 100 fF (the same draws).
4. `kcmeas spread` over the seeds (meas/sub_spread.cpp, tests in tests/meas/test_spread.cpp, among them the
   bench's table with both loads' columns): mean, sample sigma (n - 1), mean - 3 sigma, mean + 3 sigma, for
   each load.

Printed ("name = value"): duty_mean_pct, duty_sigma_pct, duty_low_pct, duty_high_pct (the rows duty_low and
duty_high, at 50 fF), seeds, freq_ghz (the nominal run's measured frequency), band, vctrl, at_target,
duty_nominal_pct, buf_power_mw; then the margin figures at 100 fF, which no row reads: duty_mean_100f_pct,
duty_sigma_100f_pct, duty_low_100f_pct, duty_high_100f_pct, freq_100f_ghz, duty_nominal_100f_pct,
buf_power_100f_mw. In the run folder: seeds.csv (seed, duty and frequency at 50 fF, then at 100 fF),
search.txt, figures.txt, cpu.txt (user and sys of every ngspice run).
DUTY_SEEDS (20 at least), DUTY_SKIP, DUTY_CYCLES and KC_TMAX are development overrides, refused under the
sign-off command. KC_DUTY_OP_ONLY=1 (also refused there) stops the bench after its search and leaves the
operating point in op.txt (band, vctrl, freq_ghz, at_target, deck: the last search run's deck) and its last state
in op_ic.txt: the drive-table bench (benches/route/run.sh) builds on it, so that its deck is this bench's.

## Results at 50 and 100 fF (schematic, ngspice; runs of 2026-12-20, seeds 1..20, the issue "A clock for a real clock tree")

The bench of this branch (1 period dropped, 2 counted, both loads). Former: the kc_buf of commit d2ad2c9 (10
transistors, sized for 10 fF), given to this bench in place of the new one; development runs in a folder outside
the tree, not kept. New: this branch's kc_buf (14 transistors, tapered for 50 fF), `make duty CORNER=..` in the
worktree (build/duty/CORNER, not kept), on commit 2d9785c's circuits. The ring is kc_ring as on main at d2ad2c9.
"low" and "high" are mean - 3 sigma and mean + 3 sigma (the rows duty_low >= 46% and duty_high <= 54% read the
50 fF ones); power is the buffer's supply with the load's charge, at about 4.8 GHz.

| corner | kc_buf | band, vctrl (V), freq_ghz | load | nominal (%) | mean (%) | sigma (%) | low (%) | high (%) | buffer power (mW) | bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | former | 9, 0.3464, 4.7985 | 50 fF | 50.69 | 50.70 | 0.254 | 49.94 | 51.46 | 0.1275 | 73.8 |
| | | | 100 fF | 51.01 | 51.07 | 0.623 | 49.20 | 52.94 | 0.1761 | |
| ss | former | 13, 0.3520, 4.8014 | 50 fF | 48.48 | 48.51 | 0.442 | 47.18 | 49.83 | 0.1021 | 65.1 |
| | | | 100 fF | 41.07 | 41.17 | 1.046 | 38.03 | 44.30 | 0.1203 | |
| ff | former | 6, 0.3595, 4.7960 | 50 fF | 51.19 | 51.19 | 0.196 | 50.60 | 51.78 | 0.1487 | 74.4 |
| | | | 100 fF | 52.64 | 52.66 | 0.337 | 51.65 | 53.67 | 0.2390 | |
| tt | **new** | 9, 0.3465, 4.7993 | 50 fF | 50.11 | 50.10 | 0.171 | **49.59** | **50.61** | **0.1974** | 73.2 |
| | | | 100 fF | 50.15 | 50.14 | 0.171 | 49.63 | 50.66 | 0.3130 | |
| ss | **new** | 13, 0.3520, 4.8014 | 50 fF | 49.93 | 49.93 | 0.189 | **49.37** | **50.50** | **0.1734** | 86.7 |
| | | | 100 fF | 49.87 | 49.86 | 0.191 | 49.29 | 50.44 | 0.2785 | |
| ff | **new** | 6, 0.3595, 4.7964 | 50 fF | 50.30 | 50.26 | 0.165 | **49.76** | **50.75** | **0.2523** | 99.4 |
| | | | 100 fF | 50.29 | 50.28 | 0.172 | 49.76 | 50.79 | 0.3724 | |

The new buffer meets duty_low and duty_high at every corner with at least 3.37 points of margin at 50 fF
(ss's 49.37% against 46%) and 3.29 points at 100 fF (ss's 49.29%); the sigma stays at 0.17 to 0.19% at both
loads, where the former buffer's doubled to 1.05% at ss at 100 fF (its edges, not its devices: the output did not
reach the rails, docs/failures/buf-sized-for-bench-load.md). Power at 4.8 GHz is 0.17 to 0.25 mW at 50 fF and
0.28 to 0.37 mW at 100 fF (0.25 mW at ff against the 0.8 mW budget line, which the loop bench reads at 4.1 GHz;
of it about 0.13 mW is the 50 fF load's own C vdd^2 f). The band and control voltage are the same with both
buffers: the input inverters did not change.

CPU: bash `times` of the bench's children (ngspice, kcmeas, gawk), user + sys; 50 ngspice runs (49 at ff: the
search needed one run fewer), twice the seed runs of the 10 fF bench. The new rows ran on two cores shared with
the loop bench (pinned with taskset to the same two), which inflates the CPU by cache contention; the former
rows ran alone: 65 to 74 s. Within the sign-off entry's 10 minutes.

## Results at the former 10 fF load (schematic, ngspice; runs of 2026-12-19, seeds 1..20)

These rows are of the bench and buffer of the issue "Analog margins", at the 10 fF load of that time.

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
1.5 CPU-minutes a corner that CI then allowed a command bench.

An earlier form of the bench (3 periods dropped and 6 counted, 11-period transients; the draws by
benches/cmp/mismatch.sh --apply, about 0.6 s of bash a seed) gave the same figures within 0.01 points (after: mean
50.01 / 49.93 / 50.05%, sigma 0.199 / 0.214 / 0.182%; before: sigma 0.280 / 0.354 / 0.247%; development
runs of the bench of commit 8ddb8b8, recorded in that commit) for 49 to 78 s a corner. Counting 4 periods after 2 instead of 6
after 3 moved no seed's duty by more than 0.019 points (tt, after, the 20 seeds' waves re-measured).

## The buffer for 50 fF (kc_buf, the issue "A clock for a real clock tree")

kc_buf keeps the symmetric merge of the issue "Analog margins" (below): each half of the ring's output drives
out through its own path, and the two output inverters share the load. What changed is the taper: from the
unchanged 3 / 4-fin input inverters, path A (from ip) 12 / 15 and 46 / 56 fins (fan-out about 3.9 a stage),
path B (from in) 8 / 10, 20 / 26 and 46 / 56 (about 2.5 a stage: one stage more, since B needs an even count,
so that both output inverters switch together). kc_buf's header gives each size's reason. The attempts, each
on the duty bench's nominal deck at its operating point (the former buffer's runs above give the decks and
start states) with the buffer swapped in, 3 periods dropped and 3 counted (a development script outside the
tree, not kept); nominal duty in %, power in mW at 4.8 GHz, 50 fF unless marked:

| attempt (output inverters nmos / pmos) | tt | ss | ff | tt 100 fF | ss 100 fF | ff 100 fF | power tt / ss / ff | kept? |
|---|---|---|---|---|---|---|---|---|
| former buffer (10 fF sizing; the bench's nominal runs above) | 50.69 | 48.47 | 51.19 | 51.01 | 41.07 | 52.64 | 0.128 / 0.102 / 0.149 | no |
| path B two stages (in -> 3/4 -> 46/60), A as below, 46 / 60 | 50.53 | 50.82 | 50.32 | 51.08 | 51.27 | 50.93 | 0.227 / 0.200 / 0.288 | no: the halves switch apart |
| path B four stages, 46 / 60 | 50.29 | 50.19 | 50.43 | 50.45 | 50.30 | 50.52 | 0.200 / 0.175 / 0.256 | in part |
| 48 / 60 | 50.18 | | 50.31 | | | | | no |
| 46 / 60, A's second stage 12 / 14, B's third 20 / 24 | 50.50 | | 50.60 | | | | | no |
| 46 / 60, A's second stage 13 / 15, B's second 9 / 10 | 50.26 | | 50.38 | | | | | no |
| 48 / 56 | 50.00 | 49.78 | 50.13 | 49.95 | 49.61 | 50.14 | 0.199 / 0.174 / 0.254 | no: ss further off |
| 46 / 52 | 49.92 | 49.66 | 50.08 | | | | 0.196 / 0.172 / 0.249 | no |
| 50 / 56 | 49.88 | 49.64 | 50.02 | | | | 0.200 / 0.175 / 0.257 | no |
| **46 / 56** | 50.12 | 49.93 | 50.26 | 50.15 | 49.87 | 50.29 | 0.198 / 0.173 / 0.253 | **kept** |

With path B at two stages its output inverter hangs on a fan-out of 15 from the input inverter: the fall time at
tt grew from 7.5 to 13.4 ps, the two output inverters overlapped longer (13 to 14% more power) and the 100 fF
duty rose to 50.9 to 51.3%. With four stages the output inverters' inputs (xa2, xb3) cross vdd/2 within 4.4 ps
(tt) and 2.5 ps (ss) of each other. Edges at out with the kept sizes (20 to 80%, 50 fF): 7.7 / 7.4 ps (tt,
rise / fall), 10.7 / 9.8 ps (ss), 6.6 / 6.5 ps (ff); 13.1 / 12.7, 19.1 / 17.4 and 9.9 / 9.9 ps at 100 fF;
the output swings rail to rail at both loads (overshooting each rail by at most 7 mV). The one-device-at-a-time
sensitivities were not rerun for the new sizes; the bench's sigma (0.17 to 0.19%) is at or below the former
design's 0.18 to 0.21% at 10 fF.

The input capacitance on each ring output (the method below, out at 50 fF): 0.435 / 0.386 / 0.512 fF at tt /
ss / ff, the same as the 10 fF design to the digits printed (+14.0 / +12.6 / +15.6% over the rvt 3 / 4 of the
issue before, inside the 20% that the ring's design allows). The oscillator bench at ss (the corner of the
ring's tightest range margin, fmax 17.7% above 4.8 GHz) and at ff (its smallest overlap, 9.9%) with the new
buffer and the 50 fF load: fmax 5.651 GHz at ss, fmin 2.596 GHz and overlap 9.95% at ff, as before to 0.04 points
(benches/osc/README.md, Results).

The loop bench at ff with this buffer and its 50 fF load (`make loop CORNER=ff` on commit 2d9785c's circuits
and benches, build/loop/ff in the worktree, not kept; schematic, 4.1 GHz, word 16.4, 40 cycles from R3; 2340.5 s
user + 13.4 s system, the block fit at two jobs): locked = 1, spe_mean_ps 1.27 (CI's run of 60ad653: 1.45),
buffer_mw 0.236 (0.045 at 10 fF) against the 0.8 mW budget line, power_mw 2.237 (2.046) against 8 mW,
ring_mw 1.746, step_error_pct 13.59 (16.46), band 4 at v0 0.362 V. tt and ss were not run with the new buffer.

## The buffer at 10 fF (kc_buf of the issue "Analog margins")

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
