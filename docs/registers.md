# kiloclock-fracn: the register block

The SoC's view of the IP's configuration and status: the map, the reset values, the order of operations and
what every flag means. The design is logic/kc_regs.sv (the cfg_clk domain) with the reference side of the
status handshake and the sequencer's lock-failure state in kc_logic.sv and kc_seq.sv; the crossings are in the
logic's description ("logic/: the kiloclock-fracn logic", section "Clock-domain crossings").

## The bus

| signal | pin | |
|---|---|---|
| cfg_clk | din[5] | the SoC's register clock, rising edge (timed at 500 MHz, the project's assumption) |
| cfg_we | din[6] | write enable, sampled at cfg_clk's rising edge |
| cfg_addr[3:0] | {din[26], din[9:7]} | address (bit 3 is din[26], above the older bits, so no old bit moved) |
| cfg_wdata[15:0] | din[25:10] | write data |
| cfg_rdata[15:0] | dout[57:42] | read data: a flop loaded at every rising edge of cfg_clk with the register at cfg_addr (so the data of the address presented before edge k is there after edge k); reads have no side effect |
| pll_en | din[3] | hardware enable, asynchronous: with rst_n and the register EN, lets the loop run |
| rst_n | din[2] | power-on reset, low: every register to its reset value, every domain into reset; asserted at any time, **released synchronously to cfg_clk** (below) |

cfg_clk must run for a write, a read, a word change while running and for the status to follow; it may stop
otherwise (the configuration then holds).

### rst_n and cfg_clk: the integrator's requirements

- **rst_n** may fall at any time (it clears every flop at once, no clock needed), but it must **rise
  synchronously to cfg_clk's rising edge**: from a flop of the SoC's cfg_clk domain (its reset synchroniser),
  valid at most 20% of the cfg_clk period after the edge and unchanged for at least 50 ps after it, the same
  budget as cfg_we, cfg_addr and cfg_wdata. The register block (the cfg_clk domain) has no reset synchroniser
  of its own: a two-flop one would swallow the first two cfg_clk edges after the release, which the transistor
  loop's deck and the model use for their first writes (logic/kc_logic.sv, "reset synchronisers"). The flow
  times the release as recovery and removal checks at every register flop (flow/constraint.sdc, rst_n); the
  divider and reference domains take rst_n through their own two-flop synchronisers, so for them its release
  may be asynchronous. The first write may come at the first cfg_clk edge after the release.
- **cfg_clk**: rising edge, timed at 500 MHz (2000 ps, 50% duty; the project's assumption, the specification
  is silent): any slower rate works, a faster one is not timed (the status crossing from ref is bounded by one
  cfg_clk period). It may stop whenever no write, read, word change or status read is under way; it has no
  required phase or ratio to ref or divo (every crossing is synchronised).
- **pll_en**: asynchronous, either edge at any time (synchronised in every domain that uses it).

## The map

Reset values as words (what a read returns after rst_n; the fields' reset values below):

| addr | 0 FRAC | 1 NINT | 2 CTRL | 3 OVR | 4 SEQ | 5 LD | 6 CAL | 7 SEQ2 | 8 EN | 9 STAT | 10 LOOP | 11 FSTG | 12 ID | 13..15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reset | 0x6666 | 0x0010 | 0x0003 | 0x0108 | 0x8368 | 0x4846 | 0x72B7 | 0x043C | 0x0000 | 0x0000 | 0x0108 | 0x6666 | 0x4B1B | 0x0000 |

(LOOP and STAT are read-only; after rst_n with EN = 0 LOOP shows OVR's band 8, trim 16, offset 0 and STAT all 0;
EN's three bits, en, oe_off and oe_on, all reset to 0: the output enable in auto.
tests/logic's regs-readback-reset reads every one of these back, make logic-test, run here.)

| addr | name | bits | field | reset | access |
|---|---|---|---|---|---|
| 0 | FRAC | 15:0 | fraction, x = FRAC / 65536 | 26214 | rw while EN = 0; with EN = 1 a write is staged (the word change) |
| 1 | NINT | 4:0 | integer part (N = 16.4 with FRAC's reset) | 16 | rw while EN = 0; with EN = 1 a write commits the word |
| 2 | CTRL | 0 | cancel_en | 1 | rw while EN = 0 |
| | | 1 | cal_en | 1 | |
| | | 2 | manual | 0 | |
| | | 3 | band_ovr_en | 0 | |
| | | 4 | trim_ovr_en | 0 | |
| | | 5 | os_ovr_en | 0 | |
| | | 6 | sq: the modulator, 0 = MASH 1-1, 1 = the segmented quantizer (the logic's kc_segq: m = NINT - 2..NINT + 3, the DAC's pulse of 4 VCO periods, w4 = dout[58] = this bit) | 0 | |
| | | 7 | ls: the low-spur configuration, 0 = the plain tri-state loop, 1 = the PFD's dn pulse stretched to the DAC's en (ls = dout[59]; below, "CTRL.ls") | 0 | |
| 3 | OVR | 3:0 | band_ovr | 8 | rw while EN = 0 |
| | | 8:4 | trim_ovr | 16 | |
| | | 14:9 | os_ovr (two's complement; -32 acts as -31) | 0 | |
| 4 | SEQ | 3:0 / 7:4 / 11:8 / 15:12 | settle_lg / bwin_lg / bwait_lg / lockk_lg | 8 / 6 / 3 / 8 | rw while EN = 0 |
| 5 | LD | 3:0 / 7:4 / 11:8 / 15:12 | lolwin_lg / lol_bad / oslen_lg / dump_lg | 6 / 4 / 8 / 4 | rw while EN = 0 |
| 6 | CAL | 3:0 / 7:4 / 11:8 | win0_lg / wint_lg / fail_n | 7 / 11 / 2 | rw while EN = 0 |
| | | 12 / 13 / 14 | os_refresh / maj3 / vote | kc_regs' OSREF_RST / 1 / 1 | |
| | | 15 | spare: stored and read back, drives nothing | 0 | |
| 7 | SEQ2 | 3:0 | close_lg: no lock within 2^close_lg periods of closing: a new attempt | 12 | rw while EN = 0 |
| | | 6:4 | step0_lg | 3 | |
| | | 11:8 | tries: attempts without lock before lock_fail (0: no limit) | 4 | |
| 8 | EN | 0 | the enable | 0 | rw at any time |
| | | 1 | oe_off: the output enable oe (dout[60]) forced off; wins over oe_on (below, "The output enable") | 0 | rw at any time |
| | | 2 | oe_on: oe forced on while the loop runs (the reference domain out of reset), locked or not: the transistor loop bench's setting, EN = 0x0005 | 0 | rw at any time |
| | | 15:3 | read 0, a write ignored | 0 | |
| 9 | STAT | 0 | lol_f: a loss of lock since the last clear | 0 | read; write one to clear |
| | | 1 | werr: a write refused | 0 | read; write one to clear |
| | | 2 | cerr: a word commit refused | 0 | read; write one to clear |
| | | 3 | lock_fail: the sequencer gave up (state 10) | 0 | read |
| | | 4 / 5 / 6 | cal_fail / cal_done / lock | 0 | read |
| | | 7 | lol: a loss of lock since the enable (the pin dout[37]) | 0 | read |
| | | 8 | cfg_err (live, this domain) | 0 | read |
| | | 9 | busy: a word change in flight (live) | 0 | read |
| | | 10 | run: EN = 1, pll_en seen high and cfg_err = 0 (live): the loop is released | 0 | read |
| | | 15:12 | state (the sequencer's code, below) | 0 | read |
| 10 | LOOP | 3:0 / 8:4 / 14:9 | band / trim / offset code (signed, as OVR's) in use | 8 / 16 / 0 | read |
| 11 | FSTG | 15:0 | the staged FRAC (the last FRAC write) | 26214 | read |
| 12 | ID | 15:8 | the block's code, 0x4B ('K') | 0x4B | read |
| | | 7:0 | the register map's version, 0x1B (EN's oe_off and oe_on, the issue "A clock an SoC can plug in"; 0x1A: CTRL's ls, the issue "A low-spur configuration"; 0x19 was the map of the issue "A sign-off that fits its time", the first with ID; before it address 12 read 0) | 0x1B | read |
| 13..15 | | | reserved | 0 | read 0 |

**CTRL.sq (bit 6), the modulator.** 0 (reset): the MASH 1-1, the logic as it was before the segmented quantizer
(kcsim's per-period series identical to the byte). 1: the segmented quantizer of the issue "The segmented
tone-free quantizer as a second modulator mode" (logic/kc_segq.sv): divide values NINT - 2..NINT + 3 (10..22
over the words 12.8..19.2; the divider covers 8..31), a running sum E in (-2, +2) VCO periods, cancelled by the
DAC's 6 bits with its pulse twice as long (the pin w4 = dout[58] = sq: the divider holds the DAC's enable for 4
VCO periods instead of 2), so the same trim calibrates. The first modulated divider edge comes 4 edges later
than with the MASH (R11 instead of R3; the quantizer's pipeline of 8 stages). Like every CTRL bit it is written only while
EN = 0; the mode not selected is held in reset (its flops keep their values). In the MASH mode the quantizer's
clock is gated off (a clock gate with en = sq; the issue "A clock an SoC can plug in"); in the quantizer's mode
the MASH's 50 flops still take divo (kc_segq.sv "Power", flow/README.md "Clocks").

**CTRL.ls (bit 7), the low-spur configuration.** 0 (reset): the plain tri-state loop, where every row of the
specification but the segmented quantizer's is measured (static phase error among them). 1: kc_pfd holds its dn
output high for as long as the DAC's en (2 VCO periods with the MASH 1-1, 4 with the segmented quantizer), so that
each period the pump sinks a fixed charge I_dn x en and the loop settles where the up pulse makes it good: the
divider's edge about 2 (MASH) or 4 (quantizer) VCO periods less the PFD's reset overlap after the reference's.
The phase error then stays on one side of zero at every edge (the running sum adds at most +-1 or +-2 VCO
periods), so the pump never crosses its up/down kink (docs/spurs.md). That static offset is intended and stated in
the datasheet. The lock detector's phase window moves with it (kc_divmon: ref's level at divo's rising edge,
0 .. 2 ns after the reference edge); the divider count and that phase sample cross into the reference domain
through capture flops on ref's rising edge, the comparator evaluates on ref's rising edge (kc_cmp's ls) and eq
changes there, since the period's held dn and DAC pulses run until up to 3.1 ns after the reference edge, past its
falling edge (logic/README.md, crossings; kc_gaincal's header). The pin ls (dout[59]) is CTRL's ls while hold = 0
(the band search weighs the bands at the plain loop's held voltage). **The segmented quantizer's mode is specified
with ls = 1 and CAL's win0_lg = 9:** CTRL = 0x00C3 with the calibration (sq | ls | cal_en | cancel_en) and CAL =
0x72B9 (the reset value but win0_lg 9: the search's windows 512 periods, tracking's from 1024, reach tests 2048):
with ls each period leaves a doublet of about +-100 fC on the selected half, whose tail at the comparator's sample
moves the sampled difference by about 0.05 mV rms from period to period (0.003 mV in the plain loop), and with
shorter windows the tracking made excursions of 2.4% at ff (kcsim's start-up grid at 16.4, 100 cold starts:
lock_time_us worst 19.17 us with 0x72B7 and 8.16 with 0x72B8 on the committed ff fit, but 29.28 us with 0x72B8 on
the ff fit of a sign-off run, three runs above 20 us; with 0x72B9 12.26 / 10.15 / 12.26 us at tt / ss / ff on the
committed fits and 10.15 us on that ff fit, none of them a trim excursion; 2026-12-22). The model bench and the
spurs bench run the mode so (benches/model/run.sh, model/openloop.h kSqModeCal). Like every CTRL bit, ls is
written only while EN = 0.

**The output enable (EN bits 1 and 2; the pin oe = dout[60]).** The pin oe gates the clock output: it goes to
the analog macro's port oe, kc_buf's enable, which synchronises it to the ring's own clock in transistors, so the
output starts and stops on whole cycles, without a runt, wherever the pin changes. The pin itself is a flop of the
reference domain on ref's falling edge (kc_oe's oe_q, kc_logic's u_oe), so it never glitches, and it is 0 whenever that domain is
in reset: from power-up, at rst_n = 0, pll_en = 0, EN = 0 (the disable) and while cfg_err = 1, each of which
clears it at once (asynchronously). While the domain runs:
- **auto** (oe_off = oe_on = 0, the reset): oe is the sequencer's lock flag of the same reference period (the
  flop takes lock's own next value at the same fall; in the logic's bench they rise and fall at the same fall,
  0 periods apart). So the clock is off from the enable until lock, off again at a loss of lock (the sequencer
  goes back to SETTLE), at a word change's relock (SETTLE, SEARCH and CLOSE, until the new word locks), and in
  FAIL; in MANUAL it follows the lock detector's flag as the sequencer gives it. **Why the clock stops during
  a word change:** the sequencer runs the band search again, which steps the ring through other bands, at
  frequencies up to the band table's ends (beyond 3.2..4.8 GHz), with the loop open while each band is counted;
  a clock passed on then would not be the word's, so it is held off until the new word has locked (about 3.2 us,
  the lock's time above).
- **oe_on = 1, oe_off = 0**: oe = 1 from the first ref fall after the domain leaves reset, locked or not,
  through the band search (the transistor loop bench's setting, EN = 0x0005, so that its figures are those of a
  gate that is on from its start).
- **oe_off = 1**: oe = 0 (whatever oe_on says, and locked or not).

The two bits are written at any time (with en, in the same write) and cross into the reference domain through a
2-flop synchroniser a bit (kc_oe's u_oe_sync, reset by rst_n alone so that the mode has crossed by the time the
domain leaves reset, as long as ref runs); a pair is taken only when two successive synchronised samples agree,
so a write that races a ref fall, which one bit's synchroniser may see a period later than the other's, never
shows as a code that was not written (11 -> 00 passing 10 would start the clock for a period while unlocked).
A write reaches the pin at the fourth ref fall after its cfg_clk edge (the fifth when it races a fall: 12 to
20 ns). The requirement on the driver: **change EN's oe bits no more often than once every two ref periods
(8 ns)**; two changes at two ref falls in a row can pass a mixed pair. The flow bounds the two bits' paths to the
synchroniser to one cfg_clk period (flow/constraint.sdc), so that they arrive within half a ref period of each
other.

Bits not listed read 0 and ignore a write. A field named *_lg is a base-2 logarithm: 2^field reference periods
(4 ns each). What each tuning field does is in the logic's description ("Registers", and the modules).

## The fields that work together

- **The calibration's on/off**: the gain calibration runs when cal_en = 1, trim_ovr_en = 0 and manual = 0
  (cal_on). trim_ovr_en = 1 or manual = 1 turns it off whatever cal_en says: the trim is then trim_ovr for
  good. os_ovr_en = 1 skips only the comparator's offset trim (the offset code is os_ovr; the gain
  calibration still runs, its bias vote at that code). cancel_en = 0 (no cancellation) leaves the
  calibration nothing to weigh: it holds its trim in state 9.
- **trim_ovr and os_ovr are the calibration's start values**: with the calibration on, the gain search starts
  from trim_ovr (16 at reset) and the offset trim from os_ovr (0); until each has started (and while the loop
  is disabled) the pins carry those values. A start far from the balance costs search steps (step0_lg below).
- **band_ovr**: the band while idle, and for good with band_ovr_en = 1 or manual = 1 (no search: SETTLE goes
  straight to CLOSE). The search itself always starts at band 8.
- **manual = 1** (the transistor loop bench's mode): no hold, no eq, no search, no calibration; band, trim
  and offset code are band_ovr, trim_ovr and os_ovr from the write on; the lock detector runs.

## The tuning fields: legal ranges, and the values that break the calibration

"Refused": cfg_err = 1, the loop stays in reset (STAT.cfg_err, the pin dout[36]); a refused configuration is
never half-run. "Run" says which values were simulated here; every other value is allowed but was not run.
Times are in reference periods of 4 ns.

| field | legal | refused | run | what breaks, or what to keep |
|---|---|---|---|---|
| FRAC, NINT | N = NINT + FRAC/65536 in 12.8..19.2 | outside | 12.8 .. 19.2 (the logic bench's words) | - |
| settle_lg | 0..15 | - | 8 | the held halves and the bias need about 1 us to settle: below 8 (1.02 us) not run |
| bwin_lg | 0..14 | 15 (the 16-bit count would wrap) | 6 (14 and 15 only for cfg_err) | one count is 2^-bwin_lg of the target: below 5 (3% a count, about half the smallest band step) the search may pick a band a step off |
| bwait_lg | 0..15 | - | 3 | below 2 the first count after a band change still sees the old band |
| lockk_lg | 0..15 | - | 8, 7 (logic bench reg4-lockk7) | lock after 2^lockk_lg good periods bounds the frequency error below 0.5 / 2^lockk_lg: small values lock early on a wrong frequency; must stay below close_lg |
| lolwin_lg / lol_bad | 0..15 / 1..15 | lol_bad = 0 | 6 / 4 | lol_bad > 2^lolwin_lg never declares a loss |
| oslen_lg | 1..15 | 0 (its bias vote's length 2^(oslen_lg-1) would wrap) | 8 (2 in a logic test) | 1: no averaging of the offset code (the last code) and a bias vote of one evaluation; a re-trim (os_refresh) lasts 2^dump_lg + 2^oslen_lg + 2^(oslen_lg-1) + 1 periods after every 16 tracking windows of up to 2^wint_lg, so with wint_lg 11 it holds the gain trim 27% of the time at oslen_lg 13 and 60% at 15 (1.2% at the reset 8) |
| dump_lg | 0..15 | - | 4 | the dump must equalise the halves: below 4 (64 ns) not run |
| win0_lg | 0..13 | - | 7 | **below 2 breaks the calibration**: kc_gaincal needs windows of M >= 4 periods (a vote over the last quarter); with fewer a decision is one evaluation against the offset's share rounded to 0 or -1 (biased one way), and the signal test (M/4 edges) passes on nothing; above 13 the reach tests' 2^(win0_lg+2) is capped at 2^15 |
| wint_lg | 0..15 | - | 11, 8 (logic tests) | below win0_lg + 2 no tracking window is long enough to set cal_done by a held vote (a bracket still sets it) |
| fail_n | 1..15 | 0 | 2, 3 | - |
| os_refresh, maj3, vote | 0/1 | - | 1, 1, 1 (vote 0 with maj3 1 only in tests/logic's cal-noise-0.38mV-maj3, printed, not judged) | vote = 0 decides on one evaluation (maj3 = 0) or the majority of three, and every such decision moves the trim (the dead band applies to the vote only) |
| close_lg | 0..15 | - | 12, 8 (logic test) | **close_lg <= lockk_lg never locks** (the CLOSE window ends before 2^lockk_lg good periods can pass): every attempt fails, lock_fail after tries |
| step0_lg | 0..4 | 5..7 (a first step beyond 16 leaves the trim) | 3, 2 (logic bench reg7-step4) | the search reaches trim_ovr +- (2^(step0_lg+1) - 1): from 16 with 3 the whole 1..31; smaller values leave the rest to tracking (a step a window) |
| tries | 0..15 | - | 4, 3, 0 | 0 retries for ever (no lock_fail) |
| band_ovr, trim_ovr, os_ovr | 0..15, 0..31, -32..31 | - | the loop bench's presets | os_ovr -32 acts as -31 |

The boundaries of the refusals (bwin_lg 14/15, step0_lg 4/5, oslen_lg 1/0, fail_n 1/0, lol_bad 1/0) are each
checked by tests/logic's cfg-err-bounds (make logic-test, run here).

## Times for a driver's time-outs

| what | typical | worst | from |
|---|---|---|---|
| lock (STAT.lock) after the enable, cold start | 3.23..3.30 us (the 30 cold starts at the reset registers, words 12.8..19.2, tt/ss/ff fits) | 3.5 us, the logic bench's limit (3.23 us is the sequence's minimum: settle 256 + search 4 x (8 + 64) + 2 + lock 256 periods) | model: `make logic-bench` (benches/logic, the committed fits) run here on this design, 2026-12-21: lock_us of every case |
| lock with the calibration within 2% (lock_time) | median 4.96 us at tt and ff, 5.83 us at ss | 9.38 us at ss (7.20 tt, 7.20 ff), none of 300 start-ups (seeds 1..20 x DAC mismatch -10..+10%) over 20 us, none without cal_done | model: kcsim's start-up grid on the committed fits (`build/kcsim --fit tests/cases/model/fit_CORNER.txt --fcw 16.4 --cal on --time-us 40 --grid-seeds 1-20 --grid-mismatch -0.10,-0.05,0,0.05,0.10 --jobs 2`), run here on this design, 2026-12-21; the model bench's own fits in CI's run of 287ec20 (the design before this issue) gave 9.37 us at ss, medians 4.96 us (docs/calibration.md) |
| cal_done after the enable | as lock_time (cal_done is what lock_time waits for) | as above | as above |
| lock_fail (the sequencer gives up) | - | tries x (settle + search + 2^close_lg) = 4 x 18.6 us = 74 us with the reset values | the logic's counts (tests/logic lock-fail-tries-3 checks them) |
| busy after a commit | about 3 divo + 3 ref + 2 cfg_clk periods (about 30 ns at divo = ref = 4 ns, cfg_clk 2 ns) | 3 divo periods (at most 10 ns each while the loop searches) + 3 x 4 ns + 3 cfg_clk periods: under 50 ns + 3 cfg_clk periods | the handshake's synchronisers (logic/README.md "The word change while running"); tests/logic regs-ack-sync-two-stages |
| relock after a word change | as the cold start's lock, less SETTLE's first period: about 3.2 us | as lock | the sequence (SETTLE, SEARCH, CLOSE) |

Suggested time-outs: lock 100 us (past the sequencer's own 74 us, so that lock_fail answers first); cal_done
20 us after the enable (the specification's lock_time limit; the model's worst is 9.38 us); busy 1 us with
cfg_clk running (busy never rises on a refused commit: cerr does).

Status bits 3..7, 15:12 and LOOP come from the reference domain through a snapshot handshake (below): they lag
the pins by about 3 reference and 3 cfg_clk periods (tens of ns) and each read is one consistent snapshot;
bits 0..2, 8..10 are this domain's own. **STAT and LOOP read one after the other may come from different
snapshots**: the copy is renewed every few cfg_clk edges, so a read of STAT and then of LOOP can straddle a
renewal (LOOP's band or trim newer than STAT's state). A driver that needs both from one instant reads STAT,
LOOP, STAT again and keeps the pair when the two STAT reads agree (bits 3..7, 15:12), or reads them while the
status is steady (state 8 with cal_done, or state 0).

## Rules

- **Configuration writes** (addresses 0..7) are taken only at a cfg_clk edge at which EN was 0 before the
  edge. With EN = 1 they are refused (nothing changes) and raise werr, except FRAC and NINT, which then make
  the word change (below). pll_en does not gate the writes; only EN does (a write is never raced by an
  asynchronous pin).
- **EN** (8) and **STAT** (9) are written at any time. The write that sets EN can be the last configuration
  write's neighbour: the next edge's write is already refused.
- **Read-only and reserved addresses** (10..15): a write is refused and raises werr whatever EN is.
- **The loop runs** when rst_n = 1, pll_en = 1, EN = 1 and cfg_err = 0: the divider and the reference domains
  leave reset at the second of their own clock edges after the last of these. Each of rst_n = 0, pll_en = 0,
  EN = 0 puts both domains in reset at once (asynchronously), and cfg_err keeps them there.
- **Why this order matters.** Between cfg_clk and the other clocks the flow's constraints declare the register
  fields false paths, quasi-static: they may change only while the other domains are held in reset. EN is a
  flop of the cfg_clk domain, so a write and the enable can never land in the wrong order, at any cfg_clk rate;
  the earlier block took pll_en through a 2-flop synchroniser into cfg_clk and accepted writes on the first two
  cfg_clk edges after pll_en rose, while the reference domain could already be running.

## The word change while running (EN = 1)

1. Write FRAC: staged only (FSTG reads it); nothing changes in the loop.
2. Write NINT: commits {NINT, staged FRAC} when the loop runs (STAT.run = 1), no change is in flight
   (STAT.busy = 0) and the word lies in 12.8..19.2. FRAC and NINT take it at that edge, busy rises, the divider
   takes the word within about 3 divider cycles, the sequencer goes back to SETTLE (no lol) and searches, closes
   and locks again. Otherwise the commit is refused: nothing changes (the staged FRAC stays staged) and cerr
   rises. cfg_err is never raised by a commit (the word is checked first), and no commit is taken while
   cfg_err = 1 (STAT.run = 0 then: both other domains are held in reset, so the change could never be
   acknowledged, and a good word must not start the loop behind EN's back); to leave a bad configuration,
   write EN = 0, fix it, and enable again.
3. busy falls when the acknowledge is back (about 3 divider, 3 reference and 2 cfg_clk periods); only then is a
   next commit taken.

## Order of operations

1. **Power-up.** rst_n low, then high (released on a cfg_clk edge, above): every register at its reset value,
   EN = 0, both domains in reset (state 0). band, trim and os carry the register values (OVR), m = NINT, the
   output enable oe = 0. A driver may check the block first: ID (12) reads 0x4B1B (0x4B19 or 0x4B1A on the older
   maps, 0 on a block older than 0x19).
2. **Configure.** With EN = 0 write the fields (FRAC and NINT or their reset 16.4, CTRL, OVR, the tuning
   registers). Read them back if wanted; cfg_err (STAT bit 8, and the pin) must be 0.
3. **Enable.** Write EN = 1 (auto output enable; 0x0005 to have the clock on through the search, 0x0003 to
   keep it off), and have pll_en = 1 (before or after; both are needed). The sequencer starts
   (state 2 SETTLE, 3 SEARCH, 4 CLOSE, then 5..9 locked). Any configuration write from the next edge on is
   refused and raises werr. Clear werr/cerr/lol_f if the software wants a clean start (write 7 to STAT).
4. **Run.** Poll STAT: lock (6), cal_done (5); state 8 is calibration tracking, the normal locked state. In
   auto the clock output runs from lock on (the pin oe with lock); EN's oe bits may be changed at any time
   (EN = 0x0003 stops the clock, 0x0001 gives it back to auto), keeping bit 0 at 1.
5. **Word change.** FRAC, then NINT, as above; wait for busy = 0 (and lock again) before the next.
6. **Loss of lock.** The sequencer searches and locks again by itself; lol_f (STAT bit 0) rises and stays
   until cleared: write 1 to STAT bit 0. A loss that comes after the clear raises it again. STAT.lol (bit 7, and
   the pin dout[37]) stays 1 until the next disable: it says a loss happened since the enable.
7. **Lock failure.** After SEQ2.tries attempts in a row without lock (each: SETTLE, SEARCH, CLOSE's window of
   2^close_lg periods; 4 x 18.6 us = 74 us with the reset values) the sequencer stops in state 10 (FAIL):
   lock_fail = 1, lock = 0, the filter halves held at vmid (hold = 1: the ring at the middle of its control
   window in the last band searched, a bounded frequency), no search, no calibration. It stays there; a word
   change does not restart it. Recover: disable, check or change the configuration, enable again (a new cold
   start; lock_fail falls with the disable). tries = 0 retries for ever (the old behaviour, no flag).
8. **Disable.** Write EN = 0 (or pull pll_en low; only EN = 0 reopens the configuration). Both domains go
   to reset at once: state 0, lock, lol, cal_done, cal_fail, lock_fail and the output enable oe fall (the status shows it after the
   handshake, while ref runs). From the next cfg_clk edge the configuration is writable again.

## The flags

| flag | where | set by | cleared by |
|---|---|---|---|
| lol_f | STAT 0 | each loss of lock (the lock detector's flag falling while locked, or in manual mode) | writing 1 to STAT bit 0 (a loss at the same edge wins) |
| werr | STAT 1 | a write refused: 2..7 with EN = 1, or any write to 10..15 (ID included) | writing 1 to STAT bit 1 |
| cerr | STAT 2 | a NINT write with EN = 1 not committed: out of 12.8..19.2, a change in flight, or the loop not running (pll_en low, or cfg_err = 1) | writing 1 to STAT bit 2 (an event at the same edge wins) |
| lock_fail | STAT 3 | the sequencer giving up (state 10) | the disable (domain reset) |
| cal_fail | STAT 4, pin dout[35] | fail_n failed reach tests in a row (the calibration's end of range) | the disable |
| cal_done | STAT 5, pin dout[34] | the calibration's trim bracketed | a new lock after a freeze, cal_fail |
| lock | STAT 6, pin dout[33] | the lock detector, in LOCKED (or manual) | loss of lock, disable |
| lol | STAT 7, pin dout[37] | a loss of lock | the disable |
| cfg_err | STAT 8, pin dout[36] | a word outside 12.8..19.2, lol_bad = 0, fail_n = 0, oslen_lg = 0, bwin_lg > 14 or step0_lg > 4 | a good configuration (written while EN = 0; never by a commit) |

## The sequencer's state code (STAT 15:12, pins dout[41:38])

0 IDLE (in reset), 1 MANUAL, 2 SETTLE, 3 SEARCH, 4 CLOSE, 5 LOCKED (calibration off), 6 CAL_OS, 7 CAL_SEARCH,
8 CAL_TRACK, 9 CAL_HOLD (no signal to calibrate on), 10 FAIL (lock failure). The logic's description,
"Sequencer states", has what each does.

## How the status crosses (a handshake with a hold)

The register block flips a request toggle sreq; the reference domain passes it through a 2-flop synchroniser
and, at the ref fall where it differs from its acknowledge toggle sack, loads a 29-bit snapshot of its status
flops (state, lock, lol, cal_done, cal_fail, lock_fail, the band search's and the calibration's results and
their active flags, a 2-bit count of losses of lock) into a holding register and flips sack. sack comes back
through a 2-flop synchroniser on cfg_clk; at the edge where it equals sreq the register block copies the
snapshot (stable since at least two cfg_clk edges, and not reloaded before the next request has crossed) and
flips sreq again. No multi-bit value of the reference domain is ever sampled raw. The band, trim and offset
code shown in LOOP are selected in the cfg_clk domain from the snapshot and the override fields, exactly as the
output pins select them. The reference side is reset by rst_n alone (through its own synchroniser), so the
status follows through a disable as long as ref runs; with ref stopped it holds its last snapshot.

## What checks it

- tests/logic (make logic-test): every field's reset value, every field written off its reset value and read
  back in both orders, reserved bits 0; writes on the first cfg_clk edges after EN refused with werr, with
  pll_en before EN, after it and low; the domains held with pll_en = 1 and EN = 0 (writes then taken); refused
  commits (out of range, in flight, not running) with cerr and a CTRL write while running with werr; the status
  read back through the handshake against the pins over a cold start with the calibration (187 reads, none
  different); lol_f sticky, cleared by W1C and set again by a second loss; lock_fail after 3 attempts at the
  counts' own period, its state held, cleared by disable and enable, and no FAIL with tries = 0. Since the issue
  "A sign-off that fits its time": no commit while cfg_err = 1 (commit-cfg-err-*: cerr, nothing changes, busy 0,
  the loop not started; a good control taken); the acknowledge's two synchroniser stages (regs-ack-sync-two-stages:
  busy falls at the third cfg_clk edge after the acknowledge, not the second); wreq cleared when the loop stops
  (regs-wreq-cleared-pll_en-0, -EN-0: busy 0 while stopped, a commit at once after the restart taken); a loss at
  the edge of a W1C wins (regs-w1c-loses-to-event: the same run replayed with the W1C at that edge and the next);
  every refusal's boundary (cfg-err-bounds); ID reads its value (0x4B1B since the issue "A clock an SoC can plug
  in") after reset and after a refused write. The output enable (since that issue): regs-en-oe-readback and
  the oe-* tests (below, "Runs of this change (the issue "A clock an SoC can plug in")"). Each of these
  tests was shown to fail with its slip planted in a scratch copy of logic/ (the issue's report).
- The logic bench around the model (benches/logic, make logic-bench): the cases regs-late-write,
  regs-readback, regs-status-calfail, lol-sticky, lol-cleared, lockfail, regs-refused-running (the comments in
  benches/logic/cases.txt give each one's reason and numbers).
- make cosim-smoke: the d_cosim library with the enable written through cfg_clk (state MANUAL only through it), and
  EN's oe_on (the pin oe 0 before pll_en, 1 at 80 ns).
- The logic bench's oe checks (cold-12.8, cold-16.4, cold-19.2, lol-recover, word-16.4-18.2 and the oe-* cases).

## Runs of this change (the issue "A clock for a real clock tree", repair 4)

- make logic-test: 91 passed, 0 failed (80 before, 11 new). make logic-bench (the model, committed fits): failures
  0, 39 cases, listed_misses 2 (the two listed misses as before). make test: 1059 passed, 0 failed.
- make logic-lint clean; make logic-synth: 5499 generic cells (4927 before: the read mux, the status copy and
  its snapshot, the flags, about 70 flops).
- The model: kcsim's start-up grid at tt on the committed fit (100 cold starts) gives the same figures to every
  digit as before (lock_time_us 8.285, cal_error_pct 1.40693; grid.csv identical); cold-16.4's figures identical.
  The model bench itself (benches/model/run.sh, which makes its own fit in ngspice) was not run.
- make cosim-smoke: PASS. make loop CORNER=tt (schematic, the transistor loop with the logic through d_cosim,
  1504 CPU-s): locked = 1, pe_max_ps 148.6, pe_rms_ps 97.43, phase_mean_ps 1.488, phase_final_ps 2.301,
  step_error_pct 6.78 (CI's run of 60ad653: 4.01; the limit 20), step_tr_first_ps 20.53 (20.62), band 7. The deck
  now carries a fifth register write (EN) in its first 370 ps, which changes the transient's early steps; the
  change of step_error_pct was not separated from that by a control run.
- The flow was not run (flow/constraint.sdc was only parsed, by tclsh with stub commands that check every port
  named against the 27/58-bit vectors).

## Runs of this change (the issue "A sign-off that fits its time", repairs 5 to 9)

All run here on 2026-12-21 (the worktree of branch logicfix; every figure from the model or the logic's own
benches unless it says the flow).

- The five slips of the review, and this issue's own repairs, each planted one at a time in a scratch copy of
  logic/ (not committed), each with the test that guards it (make logic-test's bench built from the copy):

  | slip planted | test | with the slip | without |
  |---|---|---|---|
  | the reach test's gate at both ends (kc_gaincal: `at_lo` dropped) | cal-reach-gate-trim-31-not-gated | FAIL: 80 pulses of 4130 dropped at trim 31 | PASS: 0 dropped (at trim 0: 78 of 4132, 1 in 53.0) |
  | the acknowledge synchroniser cut to one stage (u_ack_sync) | regs-ack-sync-two-stages | FAIL: busy 1000 at the reads, not 1100 | PASS |
  | a W1C beating a new event at the same edge (lol_f's two lines swapped) | regs-w1c-loses-to-event | FAIL: the W1C at the loss's edge left lol_f 0 | PASS: lol_f 1 |
  | cfg_err's boundary at bwin_lg 14 (`> 13`) | cfg-err-bounds | FAIL: bwin_lg 14 refused | PASS |
  | the same boundary the other way (15 accepted) | cfg-err-bounds | FAIL: bwin_lg 15 accepted, the loop started | PASS |
  | wreq not cleared when run_s falls | regs-wreq-cleared-pll_en-0, -EN-0 | FAIL: busy 1 while stopped, the commit at the restart refused | PASS |
  | a commit taken while cfg_err = 1 (the old run_s) | commit-cfg-err-lol-bad-zero, -word-20.4 | FAIL: no cerr, busy 1, STAT.run 1; the good word started the loop (state 1) | PASS |
  | the bias vote one evaluation short (the old end) | cal-bias-vote-exact-oslen-2 | FAIL: the trim ran 16..28 on the offset alone | PASS: 16 throughout |
  | oslen_lg = 0 not refused | cfg-err-bounds | FAIL | PASS |

  In tb_kc_segq (make segq-test), a random bit shared by two blocks, planted in kc_segq.sv and in the bench's
  LFSR reader alike (the review's slip, which passed its 38 tests): segq-blocks-independent fails, bit 0 of blocks
  0 and 1 with z = 27.1, bit 0 of 6 and 9 with z = 13.3, bit 3 of 5 and 12 with z = 6053 (the limit 6; without a
  slip the largest |z| of the 480 pair-lags is 3.94).
- make logic-test: 110 passed, 0 failed (98 tests before: 12 new). make segq-test: 42 passed, 0 failed (38 before).
  make logic-lint: PASS. make logic-synth: PASS, 7788 generic cells.
- make logic-bench (benches/logic, the committed fits): failures = 0, cases = 39, calfail_flag = 1,
  listed_misses = 2 (the two checks of reach-lo-in, the one listed miss, as before). Cold-start lock_us 3.227 to
  3.295 us over the 30 cases at the reset registers.
- The planted faults: each of tests/faults/*.patch applies (`git apply --check`, all six), and each logic fault,
  applied to a copy of this branch and built there (make build/kcsim), is caught by the whole logic bench:
  logic_trim_step_sign failures = 87 (calfail_flag 0), logic_cal_nosig_ignored failures = 8 (int-16.0, int-15.0,
  int-13.0, int-19.0: state 8 and cal_done 1), logic_reach_gate_never failures = 3 (reach-hi-in: cal_fail 1) (the
  same counts as their patches' headers give).
- kcsim's start-up grid on the committed fits (100 cold starts a corner, 40 us, the command in the time-out table
  above), before (a clean copy of c09a182, this branch's base) and after (this design): lock_time_us tt 8.285 ->
  7.201, ss 10.397 -> 9.377, ff 7.197 -> 7.201; medians 4.957 / 5.821 / 4.957 -> 4.961 / 5.825 / 4.961 us;
  cal_error_pct tt 1.40681 -> 1.40681, ss 0.816935 -> 0.931488, ff 1.01339 -> 1.01339; no run over 20 us, none
  without cal_done, no cal_fail, before or after. The change of the bias vote by one period moves every start-up's
  calibration by a period and the vote's scale; the model bench (benches/model, its own fits) was not run.
- The flow (`FLOW_NUM_CORES=4 make flow`, c440eb9's logic and SDC): violations 0, slack_slow_ns +0.01687,
  slack_fast_ns +0.02784, power_mw 1.01857 (flow/README.md has the rest and the new checks' slacks).

## Runs of this change (the issue "A clock an SoC can plug in": EN's oe_off and oe_on, the pin oe = dout[60])

All run here on 2026-12-22 in the worktree of branch oe28 (from main f335331); figures from the logic's own
benches and the model unless they say otherwise.

- make logic-test: 118 passed, 0 failed (110 before: the 8 new tests regs-en-oe-readback, oe-auto-cold-start-and-loss
  (lock and oe both rise at ref fall 811 after pll_en, both fall at the same fall at the loss; oe != lock at 0
  falls), oe-auto-word-change (oe falls 5 ref periods after the NINT write, back with the relock),
  oe-disable-clears-at-once, oe-forced-off-while-locked (each EN write reaches the pin at the fourth ref fall),
  oe-forced-on-before-lock (oe from the third fall after pll_en, 810 falls before lock; 0 with cfg_err),
  oe-crossing-11-00-unlocked, oe-manual-follows-lock). Each slip below planted one at a time in kc_logic.sv (the
  worktree's file, restored after each run), with the tests that then failed:

  | slip planted | tests failed with it |
  |---|---|
  | no agreement filter (the pair straight from the synchroniser) | oe-crossing-11-00-unlocked ((b): oe = 1 at 4 falls while unlocked), oe-forced-off-while-locked (the pin a fall early) |
  | oe from lock (a period late) instead of lock's next value | oe-auto-cold-start-and-loss (812 against 811), oe-auto-word-change, oe-manual-follows-lock |
  | oe_on winning over oe_off | oe-forced-off-while-locked (0x0007 left oe at 1), oe-crossing-11-00-unlocked |
  | the two bits swapped into the synchroniser | regs-en-oe-readback passes (the register is right) but oe-disable-clears-at-once, oe-forced-off-while-locked, oe-forced-on-before-lock, oe-crossing-11-00-unlocked fail |

  A pin cleared only synchronously (no asynchronous clear at the disable) could not be planted: verilator -Wall
  refuses the build (SYNCASYNCNET), so make logic-lint guards it.
- make logic-bench (benches/logic, the committed fits): failures = 0, cases = 51 (47 before: oe-on, oe-off,
  oe-off-at-10, oe-disable-at-10 new; the oe checks added to cold-12.8, cold-16.4, cold-19.2, lol-recover and
  word-16.4-18.2), calfail_flag = 1, listed_misses = 2 (reach-lo-in, as before). kcsim at 16.4 on tt's committed
  fit: lock_us = oe_us = 3.255, oe_lock_diff 0; `--oe on` oe_us 0.011; `--oe off` oe_us 1e9; a loss of lock
  (lol-recover) and a word change (word-16.4-18.2) each give oe_falls 1.
- make cosim-smoke: PASS, with EN = 5 (oe_pre 0 before pll_en, oe 1 at 80 ns, its first rise at 23.5 ns:
  oe_rise_ns = 23; benches/cosim/smoke.cir says why).
- make logic-lint: PASS. make logic-synth: PASS, 7937 generic cells (7914 on main's logic, the same command on
  a copy of main's logic/: six flops and their muxes added).
- flow/constraint.sdc: not run through the flow; timed pre-layout on the stock flow's synthesis of this branch
  (its 1_2_yosys.v, the slow corner's libraries, ideal clocks, OpenSTA): every endpoint's setup and hold slack the
  same under main's and this file but the two u_oe_sync first-stage D pins (now bounded, 1844.6 ps of slack) and
  dout[60] (new, clk_ref, 1659 ps); docs/failures/sdc-clock-false-path-wins-over-max-delay.md.
- The transistor loop deck (schematic), by hand, briefly, on one core: `KC_TMAX=2p KC_FIT=tests/cases/model/fit_tt.txt
  KC_CYCLES=24 bash benches/loop/run.sh tt` (the committed tt fit in place of the bench's own, 24 cycles in place
  of 40), on this branch (EN = 5, dout[60] to the node oe_l, which nothing reads yet) and, as the control, on a
  copy of main f335331 with the same command: spe_mean_ps 5.433 / 5.450 (this branch / main), phase_final_ps
  2.214 / 2.235, drift_ps -5.474 / -5.464, fdiv_err_ppm -181.26 / -181.04, pe_max_ps 14.955 / 14.961,
  step_error_pct 30.86 / 30.94, step_tr_first_ps 21.016 / 21.016, buffer_mw 0.188276 / 0.188277, power_mw 1.742732
  / 1.742732, band 7 and v0_v 0.379001 both; locked = 0 in both (the short run's drift of 5.5 ps is above the
  criterion's 5 ps: 24 cycles leave the step's settling in the window; the bench's 40 cycles were not run). The
  deck's fifth write and its extra output move the transient's steps (56656 against 56649), hence the 0.02 ps.
  At the bench's own largest step at tt (4 ps) this branch's deck ran through (spe_mean_ps 5.143, step_error_pct
  29.67) while main's aborted at 4 ps and reran its loop at 2 ps after a preset and twin at 4 ps (pe_r3_ps 8.83, a
  start that does not meet the 20 ps step: not a comparison).
