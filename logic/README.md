# logic/: the kiloclock-fracn logic (synthesisable SystemVerilog)

Registers, start-up sequencer, band search, lock and loss-of-lock detection, the gain
calibration, and the modulator path (MASH 1-1 or, with CTRL's sq, the segmented quantizer; the dithered
requantizer to the DAC's 6 bits),
behind one input vector and one output vector (d_cosim flattens ports in an order of its own).
One module a file; no initial blocks, no delays; `verilator -Wall` clean; yosys finds no latch.

## Modules

| file | module | clock | does |
|---|---|---|---|
| kc_logic.sv | kc_logic | all | top: the vectors, the reset synchronisers, the crossings (the word change's handshake and the divider domain's word register among them), the output selection |
| kc_regs.sv | kc_regs | cfg_clk rising | the register block (docs/registers.md): eight configuration registers written while EN = 0, the enable EN, read data of every register and of the status (a snapshot handshake), the sticky flags lol_f, werr, cerr; while running the word change (FRAC staged, NINT commits, the request toggle); cfg_err |
| kc_icg.sv | kc_icg | ref or divo falling | clock gate (gclk = clk AND en latched while clk is low; the kit's ICGx1 on the clock itself in the stock flow) for kc_band, kc_seq and kc_lockdet's lock counter, idle once locked (123 flops), for three groups of kc_gaincal and the status snapshot (on ref), and for the segmented quantizer in the MASH mode (on divo) |
| kc_add.sv | kc_add | - | W-bit adder, a Kogge-Stone parallel-prefix carry network (the divider domain's sums, so that they settle in one divo period at the slow corner) |
| kc_sync.sv | kc_sync | parameter | 2-flop synchroniser, W bits, on the rising or falling edge, asynchronous clear |
| kc_mash11.sv | kc_mash11 | divo falling | second-order MASH 1-1, y in -1..+2, and E for the edge that uses y (also as its two flops, E = e_int - e_res/65536, for the requantizer) |
| kc_segq.sv | kc_segq | divo falling (held in reset while sq = 0) | the segmented quantizer (CTRL bit 6, sq): 16 one-bit blocks on FRAC with the state matrices of the dissertation's Chapter 2, Section IV, a 127-bit LFSR stepped 64 a clock (4 bits a block, none shared), 8 pipeline stages of 2 blocks with the word riding along; y in -2..+3 with its NINT, and E/2 in the MASH's form (E in (-2, +2)) for the requantizer; R11 is modulated edge 0 |
| kc_requant.sv | kc_requant | divo falling | floor(63 E + an 8-bit dither below the integer cut) from the MASH's flops in one three-operand sum; a 17-bit LFSR stepped 8 a clock; d, sgn, csel, cselb |
| kc_divmon.sv | kc_divmon | divo falling | Gray-coded count of divider cycles; ref's level at divo's fall (phase sample) |
| kc_seq.sv | kc_seq | ref falling | start-up sequencer, state code, hold, lock, lol, the lock-failure state (FAIL, lock_fail) after SEQ2.tries attempts; lock_d (lock's next value) for kc_logic's output enable |
| kc_band.sv | kc_band | ref falling | band search (binary, then the closer of two neighbours) |
| kc_lockdet.sv | kc_lockdet | ref falling | lock after K good periods in a row, loss after L bad in a block |
| kc_gaincal.sv | kc_gaincal | ref falling (cmp_q sampled on ref rising) | comparator offset trim, then gain windows: binary search and tracking; cal_done, cal_fail |

## Clocks

- **clk_div = divo** (din[0]): every flop on its **falling** edge. The divider captures m on divo's
  rising edge and the pump and the DAC act around it, so m, d, sgn, csel, cselb change only just
  after a falling edge (31 ps after the falling crossing in the d_cosim smoke deck: adc_bridge
  10 ps, d_cosim 10 ps, half the 20 ps dac_bridge ramp).
- **clk_ref = ref** (din[1], 250 MHz, assumed 50% duty): the sequencer, band search, lock detector
  and calibration on its **falling** edge, so hold, band, trim, eq and os change half a reference
  period (2 ns) away from the PFD's rising edge. One flop (cmp_r in kc_gaincal) on its rising edge.
- **cfg_clk** (din[5]): the SoC's register clock, rising edge. It must run while a word is
  changed with pll_en = 1 (en_s and the change's acknowledge move only on its edges), for every write and read,
  and for the status read-back (the snapshot handshake moves on its edges).
- **Clock gating** (kc_icg; the issue "A clock for a real clock tree", repair 3, power): three
  gates on ref, gclk = ref AND en latched while ref is low (an integrated clock gate's own function), so
  gclk falls with ref exactly when en was 1 at ref's rise: a gated flop takes a falling edge exactly when en
  was 1 after the previous fall, as a flop with a synchronous enable would (kc_icg.sv's header; its first
  form, gclk = ref OR NOT en latched while ref was high, the ICG on the inverted clock, made the same edges
  but put the gated flops' clock about 0.3 ns late in the stock flow). Gated:
  kc_band's 80 flops (en = run | run one period ago), kc_seq's 27 (en = 0 only while LOCKED holds and
  cal_run, cal_os_run equal cal_on), kc_lockdet's lock counter run, 16 (en = 0 from the second period
  of an unbroken lock). In each, a gated period is one whose next values all equal the present ones
  (argued in each module's header; kcsim's figures and series unchanged to the byte with and without
  the gates, at 16.4, 12.8, 19.2, a loss of lock and word changes). In the stock flow each gate is the
  kit's ICGx1 on ref itself, its enable timed by the cell's clock-gating checks against ref's rise
  (flow/README.md, "Clocks").
  Since the issue "A clock an SoC can plug in" (power): kc_gaincal's flops in three gated groups (kc_gaincal.sv,
  the block above its flops: main, sub, n, hist, vcnt, sacc, eq, gate, en = the phase's enable or not yet at the
  values a frozen phase gives them; dec, the 15 decision flops, en = phase P_OFF, U_BIAS, a window's last
  integration period or run rising; os, os_code, os_sum, bias, en = P_OFF, U_STEP, U_BIAS or os_sum != 0), with
  sig_prev, run_d and cmp_r on ref itself; the status snapshot (snap, sack_t, lol_n in kc_logic, en = a snapshot
  due or lol_ev), its synchronisers on ref; and on divo the segmented quantizer (en = sq, CTRL's mode bit, written
  only while EN = 0), whose clock is off in the MASH mode. No enable reads the comparator's decision (launched at
  ref's rise, with ls the pin itself). Each enable is a superset of its flops' change conditions, so the next
  values are those of ungated flops: kcsim's din/dout trace (every input change and the dout after it) is the
  same to the byte with and without these gates at 16.4 in both modes (30 and 34 us), at a word change in both
  modes, a loss of lock, the calibration off, the read-back checks, and the 47 cases of the logic bench (their
  figure lines; run here 2026-12-22). The MASH (50 flops) is not gated: in the stock flow, where CTS does not
  balance the gated trees' latency (flow/config.mk), a gate on it made its long path into m_q miss setup
  (failure note "The MASH's clock gate made m_q miss setup, and the CTS hold repair stopped on ODB-1200").

## Clock-domain crossings

| from | to | signal | how | why it is safe |
|---|---|---|---|---|
| pin | divo, ref | rst_n, pll_en | asynchronous clear of each domain; release through a 2-flop synchroniser (kc_sync) in that domain: divo falling (u_div_rsync, u_div_rsync_m), ref falling (u_ref_rsync; u_refp_rsync, rst_n alone, for the status side) | assertion needs no clock; release is synchronous to each domain |
| pin | cfg_clk | rst_n | the asynchronous clear of every kc_regs flop, with **no synchroniser in this domain**: the integrator releases rst_n synchronously to cfg_clk's rising edge (a flop of the SoC's cfg_clk domain; docs/registers.md "rst_n and cfg_clk"); assertion at any time | assertion needs no clock; the release is a synchronous input, timed as recovery and removal at every kc_regs flop (flow/constraint.sdc: input delay on cfg_clk, at most 20% of its period, at least 50 ps). A 2-flop synchroniser here would take the first two cfg_clk edges after the release, which the transistor loop's deck and kcsim use for their first writes (the issue "A sign-off that fits its time", repair 6) |
| pin | cfg_clk | pll_en | 2-flop synchroniser on cfg_clk rising (kc_regs u_en_sync, en_s): the word change's run_s = EN & en_s only | pll_en gates no write: the register EN does, in this domain |
| cfg_clk | divo, ref | the enable EN (kc_regs en) | in en_n = rst_n & pll_en & EN, the asynchronous clear of the reset synchronisers u_div_rsync and u_ref_rsync | assertion needs no clock; the release is resampled by each domain's synchroniser |
| cfg_clk | divo, ref | all register fields but FRAC and NINT, cfg_err | quasi-static: no synchroniser | they change only at cfg_clk edges where EN was 0, when both domains are held in reset by en_n; the domains leave reset only through their own synchronisers of en_n, two of their clocks after EN rises (cfg_err also enters those synchronisers' D inputs; a commit while running keeps cfg_err at 0, since an out-of-range word is refused) |
| cfg_clk | ref | the status snapshot's request toggle sreq (kc_regs, a flop) | 2-flop synchroniser on ref falling (u_sreq_sync, reset by rst_n alone through u_refp_rsync) | a toggle: flipped once per snapshot and not again until the acknowledge is back |
| ref | cfg_clk | the snapshot's acknowledge toggle sack_t (kc_logic, a flop on ref falling) | 2-flop synchroniser on cfg_clk rising (kc_regs u_sack_sync) | a toggle that flips once per snapshot |
| ref | cfg_clk | the status snapshot snap (29 bits: state, lock, lol, cal_done, cal_fail, lock_fail, band/trim/offset results and their active flags, a 2-bit loss count; kc_logic flops on ref falling) | copied into kc_regs st_q at the cfg_clk edge where the synchronised sack equals sreq | data with a toggle handshake (a hold): loaded at the fall that flips sack_t, then stable until the next request has crossed, which comes only after the copy; copied two or more cfg_clk edges after the toggle reached u_sack_sync; no raw multi-bit reference-domain value is sampled |
| cfg_clk | divo | word change request toggle wreq (kc_regs, a flop) | 2-flop synchroniser on divo falling (u_wreq_sync, reset with the divider domain) | a toggle: one change of level per commit, and no second commit until the acknowledge is back, so the level is stable for the synchroniser's whole latency; the divider domain acts on wreq_d != wld_t |
| cfg_clk | divo | FRAC and NINT into the word register wword (kc_logic) | loaded by wword's load mux at the divo fall after u_wreq_sync's output toggled (and at every fall while the domain is in reset); timed by a datapath-only maximum delay of 1.5 divo periods (flow/constraint.sdc; the load comes two divo falls after u_wreq_sync's first flop can take the toggle) | data with a toggle handshake: FRAC and NINT change at the commit, the same cfg_clk edge that flips wreq, and are then stable until the acknowledge (a second commit is refused meanwhile), while the load comes at least two divo falls after the flip; while running no other write reaches them; in reset the MASH is cleared and m is taken from nint_c, so a sample that races an idle write is overwritten at the next fall, and the two falls of the reset release load the word before the MASH's first step |
| divo | ref | the load toggle wld_t (kc_logic, a flop on divo falling) | 2-flop synchroniser on ref falling (u_wchg_sync); wchg = its output != wseen_t, one reference period | a toggle that flips once per change, after the divider domain took the word; either sample of an edge that races ref's fall is right (the change is seen one period later at worst) |
| ref | cfg_clk | the acknowledge toggle wseen_t (kc_logic, a flop on ref falling) | 2-flop synchroniser on cfg_clk rising (kc_regs u_ack_sync); busy = wreq != ack_s | a toggle that flips once per change; until it is back, kc_regs refuses a commit, so the word is stable through both other domains' sampling |
| cfg_clk | outputs | band, trim, os while overridden or idle, m = nint while idle | combinational from register flops | static while the loop runs |
| cfg_clk | ref | EN's oe_off and oe_on (kc_regs flops, written at any time) | 2-flop synchroniser a bit on ref falling (kc_oe's u_oe_sync, reset by rst_n alone through u_refp_rsync), then a pair taken only when two successive samples agree (oem_d, oem_q); the pin oe_q on ref falling | each bit's synchronised output changes once a write, at one of two successive samples, so a mixed pair lasts one sample and is never taken; needs the bits' paths within a ref period of each other (flow/constraint.sdc: 2000 ps each) and changes at least two ref periods apart (docs/registers.md) |
| ref | analog | the pin oe (dout[60], kc_oe's oe_q) | kc_buf synchronises it to the ring's clock (transistors) | a flop output: no glitch; asynchronous clear at a disable |
| divo | ref | divider cycle count (16 bits) | Gray code, a flop output in divo's domain (kc_divmon), 16-bit 2-flop synchroniser on ref falling (u_gray_sync), Gray to binary in ref's domain; with CTRL's ls first captured on ref's rising edge (kc_capr u_gray_cap; the phase sample likewise, u_ph_cap), since the divider's fall then lies 1.0 .. 3.1 ns after the rise | one bit changes per divider cycle, cycles are at least 2 ns apart, so every sample is the count just before or just after the edge it races |
| pin ref | divo | ref's level at divo's fall (phase sample) | sampled by a flop on divo falling and resolved by a second (kc_divmon) | the first flop may go metastable only when ref's edge is near divo's fall, at the border of the phase window, where either answer is right |
| divo | ref | the phase sample | 2-flop synchroniser on ref falling (u_ph_sync) | a level that changes at most once a divider cycle; either value is right near a change |
| comparator | ref | cmp_q | one flop on ref's **rising** edge (cmp_r); with CTRL's ls kc_gaincal's falling-edge flops read cmp_q itself (cmp_v) | the comparator is clocked by ref and evaluates on its falling edge, q held until the next fall: sampled 2 ns after the launch and 2 ns before the next change, a synchronous path (comparator delay must stay below 2 ns minus setup); with ls it evaluates on ref's rising edge (kc_cmp's ls) and is read at the next fall, again 2 ns after the launch and 2 ns before the next change |
| divo | ref | the calibration's signal count (8 bits: divider cycles whose edge had \|E\| >= 1/8) | Gray code, a flop output in divo's domain (kc_divmon sgray, from kc_requant's flop big), 8-bit 2-flop synchroniser on ref falling (u_sgray_sync), Gray to binary in ref's domain | as the cycle count: one bit changes per divider cycle at most; the calibration takes differences modulo 256 once a reference period, at most a few counts apart |
| ref | divo | the calibration's reach-test gate (kc_gaincal gate) | 2-flop synchroniser on divo falling (u_gate_sync) into kc_requant | a level that changes once a window, at the start of its 16-period dump, so it has settled long before the window integrates; either value is harmless during the dump |

For static timing: the quasi-static register paths and the reset release are false paths between
domains, and so is the word change's request toggle; FRAC/NINT into the divider domain (wword, the MASH's
x, m's reset mux) are bounded by a datapath-only maximum delay of 1.5 divo periods (the handshake needs them
there within two: the issue "A sign-off that fits its time", repair 7); rst_n is an input synchronous to
cfg_clk (recovery and removal at kc_regs' flops); the Gray bus needs a maximum delay of one divo period
between its bits; the load toggle into u_wchg_sync and the acknowledge into u_ack_sync are
single-bit levels bounded like the phase sample (flow/constraint.sdc); cmp_q is an input
constrained to ref's falling edge plus the comparator's delay.

### The word change while running (the handshake)

1. cfg_clk: a write to FRAC while running (en_s = 1) goes into the staging register frac_stg only.
   A write to NINT commits the word {NINT written, frac_stg} when it lies in 12.8..19.2 and no
   change is in flight (wreq = ack_s): NINT and FRAC take it and wreq flips, on the same edge.
2. divo: u_wreq_sync (2 flops on divo falling) passes wreq; at the next fall, where its output
   differs from wld_t, wword loads {NINT, FRAC} (the mux in front of the flops' D inputs) and wld_t
   follows. The MASH's x is wword[15:0], straight from the flops, so the adder input is a flop
   output as before and nothing was added on the accumulator -> requantizer path. (Since the issue
   "A clock for a real clock tree", m is one register, m_q = wword's NINT + y, the same sum to the bit:
   the text below says it as it was built, with wnint_y and y registered apart.) wnint_y is
   wword's NINT delayed to the fall that registers y: m = wnint_y + y, so every m pairs the y
   with the NINT of the same word; the MASH's error E (the DAC's) is exact across the change
   (sum over the edges of (y - x) telescopes with a time-varying x too). Latency: wword loads at
   the third divo fall after the commit's cfg_clk edge, and the first m of the new word is presented
   after the fourth (the bench's lock-step driver sees it 4 cycles after the write).
3. ref: u_wchg_sync (2 flops on ref falling) passes wld_t; wchg = its output != wseen_t, for one
   reference period; kc_seq goes from SEARCH, CLOSE or LOCKED (codes 3..9) back to SETTLE with
   lol unchanged (a requested change is not a loss of lock): hold = 1, the calibration frozen by
   cal_run = 0 as on a loss of lock (eq = 0, trim and offset code kept), a new band search with
   the new word already in the divider, close, lock, and the calibration resumes in its phase.
   IDLE, MANUAL and SETTLE ignore wchg. The sequencer learns of the change 3 reference falls after
   the divider's load; the lock detector needs lol_bad = 4 bad periods seen through the count's and
   phase's 2-flop synchronisers first, so with the defaults the change, not a loss, moves the
   sequencer (the model's runs: lol = 0 after every change).
4. cfg_clk: wseen_t comes back through u_ack_sync; "in flight" ends when ack_s = wreq. The whole
   round trip is about 3 divo + 3 ref + 2 cfg_clk periods.

Refusals: a commit outside 12.8..19.2, while in flight or while cfg_err = 1 (STAT.run = EN & en_s & ~cfg_err:
with a bad configuration both other domains are held in reset, no acknowledge could come back, and a good
word must not clear cfg_err and start the loop without EN being toggled) changes nothing (the running word, FRAC,
NINT and the state stay; the staged FRAC stays staged); cfg_err is not raised (it would reset the
loop). A refused commit raises the sticky flag cerr (STAT bit 2, write one to clear) and a taken one
shows busy (STAT bit 9) until the acknowledge is back (docs/registers.md). Resets: every toggle clears with its domain's reset (wreq while en_s = 0), so a cold
start sees none; a pll_en pulse too short for en_s to see leaves wreq possibly set against cleared
toggles in the other domains, which then reload the same word and restart the search once (the
handshake recovers by itself). A commit needs run_s = EN & en_s; with EN = 1 and pll_en low it is refused (cerr).

## Vector bit map

| din bits | name | | dout bits | name |
|---|---|---|---|---|
| 0 | divo (clk_div) | | 4:0 | m (divide value) |
| 1 | ref (clk_ref) | | 10:5 | d (DAC magnitude) |
| 2 | rst_n (power-on reset, async, active low: registers and all state) | | 11 | sgn (1: DAC sinks) |
| 3 | pll_en (async, synchronised in each domain; with the register EN, the enable) | | 12 | csel (1: pump and DAC into half a) |
| 4 | cmp_q (comparator, clocked by ref, evaluates on ref's fall) | | 13 | cselb |
| 5 | cfg_clk | | 17:14 | band |
| 6 | cfg_we | | 22:18 | trim |
| 9:7 | cfg_addr[2:0] | | 23 | eq (equalise the halves) |
| 25:10 | cfg_wdata | | 24 | eqb |
| 26 | cfg_addr[3] | | 25 | hold (halves held at vmid) |
| | | | 26 | holdb |
| | | | 31:27 | os (comparator offset trim, magnitude) |
| | | | 32 | oss (offset trim sign, 1: positive code) |
| | | | 33 | lock |
| | | | 34 | cal_done |
| | | | 35 | cal_fail |
| | | | 36 | cfg_err |
| | | | 37 | lol (loss of lock seen; sticky until the disable) |
| | | | 41:38 | state (sequencer state code) |
| | | | 57:42 | cfg_rdata (the register block's read data, cfg_clk domain) |
| | | | 58 | w4 (CTRL's sq: kc_div holds the DAC's en for 4 VCO periods instead of 2) |
| | | | 59 | ls (CTRL's ls: the low-spur configuration; kc_pfd's dn held for the DAC's en) |
| | | | 60 | oe (the output enable: kc_analog's port oe, kc_buf's en; "The output enable" below) |

din[26] and dout[57:42] were added above the older bits for the register block, dout[58] (w4) with the
segmented quantizer, dout[59] (ls) with the low-spur configuration and dout[60] (oe) with the output enable
(the issue "A clock an SoC can plug in"), so every older bit kept its place.

## The output enable (the pin oe = dout[60])

oe gates the clock output: it goes to kc_analog's port oe (placed after ls), kc_buf's enable, which synchronises
it to the ring's own clock in transistors, so the pin may change at any time and the output still starts and stops
on whole cycles. In the logic (kc_oe.sv, kc_logic's instance u_oe, block "the output enable"; the behavioural model
views/kc_macro_beh.sv instantiates the same module):

- **The pin** is a flop on ref's falling edge (oe_q), cleared asynchronously with the reference domain
  (ref_rst_n: rst_n, pll_en or EN low, cfg_err): 0 from power-up, at a disable, at once. Its D: oe_off ? 0 :
  (oe_on | lock_d), with lock_d kc_seq's own next value of lock (a new output of kc_seq: the flop lock's D), so
  in auto oe equals lock in every period, rising and falling at the same fall (tests/logic oe-auto-*). kc_seq's
  clock gate makes no difference to lock_d (in a gated period lock_d = lock = 1); oe_q is not gated (one flop).
- **The mode**, register EN's oe_off (bit 1, wins) and oe_on (bit 2) (docs/registers.md "The output enable"):
  auto (both 0) oe = lock (off until lock, at a loss of lock, at a word change's relock, in FAIL; in MANUAL the
  lock detector's flag); oe_on: 1 while the domain runs; oe_off: 0.
- **Why the clock stops during a word change**: the sequencer's new band search steps the ring through other bands
  at other frequencies, the loop open while each is counted; the clock waits for the new word's lock.
- **The crossing** (cfg_clk -> ref): the pair {oe_on, oe_off} through kc_oe's u_oe_sync (2 flops a bit on ref's fall,
  reset by rst_n alone through u_refp_rsync, like the status side, so the mode has crossed while the domain is
  held in reset), then the agreement filter: oem_d is the previous synchronised sample, and the pair in use oem_q
  takes oem_s only when oem_s == oem_d. Both bits change at one cfg_clk edge; each bit's synchroniser shows the
  change at the sample after the edge or the one after that, so a mixed pair (neither the old nor the new code,
  e.g. 10 between 11 and 00) lasts one sample at most and is never taken. The pin's mode is the pair taken at the
  same fall (oem_nx), so a write reaches the pin at the fourth ref fall after its edge (the fifth when it races
  one). The argument needs the two bits' paths within one ref period of each other (flow/constraint.sdc bounds each
  to one cfg_clk period) and the oe bits not changed at two ref falls in a row (docs/registers.md: at least two ref
  periods between changes).

The offset code is signed, -31..+31: oss = 1 and os = c for c > 0, oss = 0 and os = -c for
c <= 0 (raising the code with oss = 1 acts as a positive input offset of the comparator).

## Registers

The register block, its map with every address (0..15), reset values, the enable EN, the read-back,
the status and its flags, and the order of operations: docs/registers.md ("kiloclock-fracn: the
register block"). In short: sixteen bits, written on cfg_clk's rising edge when cfg_we = 1; the
configuration registers 0..7 only while EN (address 8) is 0; with EN = 1 only the word can change (a
write to FRAC goes into a staging register, a write to NINT commits {NINT, staged FRAC}: "The word
change while running"), any other configuration write is refused and raises werr. Every register and
the status read back through cfg_rdata. Reset by rst_n. A field named *_lg is a base-2 logarithm:
2^field reference periods (4 ns each). The reset values of registers 4..7 are the design's numbers,
all in one localparam block of kc_regs.sv; the model confirms or changes them.

| addr | bits | field | reset | meaning |
|---|---|---|---|---|
| 0 | 15:0 | FRAC | 26214 | fraction, x = FRAC / 65536 |
| 1 | 4:0 | NINT | 16 | integer part (N = 16.4 with FRAC's reset) |
| 2 | 0 | cancel_en | 1 | the DAC cancels the modulator's error (0: d = 0) |
| 2 | 1 | cal_en | 1 | gain calibration after lock |
| 2 | 2 | manual | 0 | 1: the transistor loop bench's mode (below) |
| 2 | 3 | band_ovr_en | 0 | band = band_ovr, no search |
| 2 | 4 | trim_ovr_en | 0 | trim = trim_ovr, no calibration |
| 2 | 5 | os_ovr_en | 0 | offset code = os_ovr, no offset trim |
| 2 | 6 | sq | 0 | 1: the segmented quantizer (kc_segq) in place of the MASH 1-1; w4 = dout[58] = 1 (below, "The segmented quantizer's mode") |
| 2 | 7 | ls | 0 | 1: the low-spur configuration: ls = dout[59] = 1 (kc_pfd's dn held for the DAC's en), kc_divmon's phase window at divo's rising edge (docs/registers.md, "CTRL.ls") |
| 3 | 3:0 | band_ovr | 8 | band while idle or overridden |
| 3 | 8:4 | trim_ovr | 16 | trim while idle or overridden; the calibration's start |
| 3 | 14:9 | os_ovr | 0 | signed offset code (-32 acts as -31); the offset trim's start |
| 4 | 3:0 | settle_lg | 8 | SETTLE: 256 periods (1.02 us) with hold = 1 |
| 4 | 7:4 | bwin_lg | 6 | band count window 64 periods (1.6% of the target a count) |
| 4 | 11:8 | bwait_lg | 3 | wait 8 periods after each band change (use >= 2) |
| 4 | 15:12 | lockk_lg | 8 | lock after 256 good periods in a row |
| 5 | 3:0 | lolwin_lg | 6 | loss-of-lock block: 64 periods |
| 5 | 7:4 | lol_bad | 4 | loss when the 4th bad period falls in one block |
| 5 | 11:8 | oslen_lg | 8 | offset trim: 256 periods (128 steps; the code kept is the mean over the last 64), then the bias vote of 2^(oslen_lg-1) = 128 evaluations (129 periods, the first evaluation skipped); 0 refused (cfg_err) |
| 5 | 15:12 | dump_lg | 4 | dump (eq = 1) 16 periods before each window |
| 6 | 3:0 | win0_lg | 7 | the search's windows 128 periods; tracking's first 2^(win0_lg+1) = 256; reach tests 2^(win0_lg+2) = 512 |
| 6 | 7:4 | wint_lg | 11 | tracking's longest window 2048 periods |
| 6 | 11:8 | fail_n | 2 | cal_fail after 2 failed reach tests in a row |
| 6 | 12 | os_refresh | 1 | 1: the offset trim again (dump, steps, mean, bias vote; 401 periods) after every 16 tracking windows, the gain trim held meanwhile ("The DAC gain calibration", section "The offset trim over temperature"); 0: the offset code and bias of the start-up trim held for ever |
| 6 | 13 | maj3 | 1 | with vote = 0: decision = majority of the window's last three evaluations (0: the last one) |
| 6 | 14 | vote | 1 | decision = vote of the evaluations over the window's last quarter |
| 7 | 3:0 | close_lg | 12 | no lock within 4096 periods (16.4 us) of closing: search again |
| 7 | 6:4 | step0_lg | 3 | binary search steps 8, 4, 2, 1 |
| 7 | 11:8 | tries | 4 | lock_fail (state 10) after 4 attempts in a row without lock (0: no limit) |
| 8 | 0 | en | 0 | the enable (docs/registers.md) |
| 8 | 1 | oe_off | 0 | the output enable oe (dout[60]) forced off (wins); written at any time |
| 8 | 2 | oe_on | 0 | oe forced on while the reference domain runs; written at any time (the loop bench's EN = 5) |

**cfg_err** (dout[36]) = 1 when the word N = NINT + FRAC/65536 is outside 12.8..19.2, that is
below 838860 or above 1258292 in units of 2^-16 (floor(12.8 x 65536) and ceil(19.2 x 65536), so
12.8 and 19.2 rounded either way are accepted; this also bounds NINT to 12..19, so m = NINT-1..
NINT+2 stays within the divider's 11..21, and the segmented quantizer's NINT-2..NINT+3 within 10..22 of
the divider's 8..31), or lol_bad = 0, fail_n = 0, oslen_lg = 0 (the bias vote's 2^(oslen_lg-1) would wrap), bwin_lg > 14 (the 16-bit
band count would wrap) or step0_lg > 4. Defined behaviour: the sequencer refuses to start: both
the divider and the reference domains stay in reset whatever pll_en does, state = 0 (IDLE),
m = NINT clamped to 12..19, d = 0, sgn = 0, csel = 1, hold = 0, eq = 0, band/trim/os the
registers'. Never a silent wrap.

## Sequencer states (dout[41:38])

| code | state | hold | eq | what happens |
|---|---|---|---|---|
| 0 | IDLE | 0 | 0 | reset: pll_en = 0, EN = 0, rst_n = 0 or cfg_err; band/trim/os the registers' |
| 1 | MANUAL | 0 | 0 | manual = 1 (below) |
| 2 | SETTLE | 1 | 0 | 2^settle_lg periods: bias and vmid settle, the held halves reach vmid |
| 3 | SEARCH | 1 | 0 | kc_band: band search with the modulator running |
| 4 | CLOSE | 0 | 0/1 | the loop closes; the lock detector (cleared on entry) must lock within 2^close_lg periods, else SETTLE again; with the calibration on, the comparator's offset trim runs meanwhile (eq = 1) |
| 5 | LOCKED | 0 | 0 | lock = 1; calibration off (cal_en = 0, trim_ovr_en = 1, manual) |
| 6 | CAL_OS | 0 | 1 | locked, the offset trim (begun in CLOSE) still running |
| 7 | CAL_SEARCH | 0 | 0/1 | locked, gain binary search (eq = 1 in the dumps) |
| 8 | CAL_TRACK | 0 | 0/1 | locked, gain tracking and the reach tests; cal_done = 1 once bracketed |
| 9 | CAL_HOLD | 0 | 0/1 | locked, the calibration holding its trim for want of a signal: the last window saw too few edges with \|E\| >= 1/8 (an integer word), or cancellation is off |
| 10 | FAIL | 1 | 0 | lock_fail: tries attempts in a row (CLOSE's window ending without lock, counted since the last lock, the enable or a word change) failed; no search, no calibration, lock = 0; stays until the disable (a word change does not restart it) |

From 5..9, the lock detector's flag falling (loss of lock): lol = 1 (sticky until the disable; the register
block's lol_f is the clearable copy),
calibration frozen (eq = 0, trim and offset code held), back to SETTLE (hold = 1, the halves back
to vmid), a new search, CLOSE, and after relock the calibration resumes in its phase with a new
window; in tracking, cal_done falls at the new lock and rises again at the next bracket (the
operating point may have moved). A word change while running (wchg, above) takes the same
path from 3..9 back to SETTLE but with lol unchanged. band_ovr_en = 1: SETTLE goes straight to CLOSE. The cold start
with the defaults and an ideal loop (the bench's plant): SETTLE 1.02 us, SEARCH 1.16 us (4 x (8 +
64) periods + 2), CLOSE: lock 1.03 us after closing (256 periods plus the synchronisers; lock at
3.24 us) while the offset trim runs from CLOSE's start (16 + 256 + 129 periods, 1.6 us, ends at
about 3.8 us), gain search 2.3 us (4 windows of 16 + 128): the search ends about 6.1 us after
pll_en, and tracking repairs what it left. These are the logic's own counts; the loop's settling
comes on top (the model measures it).

## Band search (kc_band)

With hold = 1 and the modulator running (the divider's mean frequency fvco/N), for each trial
band: wait 2^bwait_lg periods, count the divider's cycles over W = 2^bwin_lg reference periods
(difference of two samples of the synchronised Gray count, both with the same latency). The trial
passes when count <= W (the ring at vmid runs at or below N fref). Binary search over the 4-bit
band (0 = lowest frequency, 15 = highest): trials 8, then +-4, +-2, +-1; the largest passing band
b and its count c_lo are kept, and the last failing trial is always b + 1 with count c_hi.
Result: the band **closest** to the target: b when W - c_lo <= c_hi - W (a tie to the lower),
else b + 1; 0 when no trial passed, 15 when all did.

## Lock detector (kc_lockdet)

A reference period is **good** when exactly one divider cycle was counted in it (none or two: the
frequencies differ or a cycle slipped) and the phase sample says the divider's rising edge lies
in the window [t_ref - 4 Tvco, t_ref + Tref/2 - 4 Tvco) (ref high at divo's fall; divo is high for
4 VCO periods). At 250 MHz: -0.83..+1.17 ns at 4.8 GHz, -0.98..+1.02 ns at 4.1 GHz,
-1.25..+0.75 ns at 3.2 GHz; the modulator moves the edge by up to +-1 VCO period (+-0.31 ns at
3.2 GHz) and the static phase error is tens of ps, so at least 0.4 ns is left each side. The segmented
quantizer moves it by up to +-2 VCO periods (+-0.63 ns at 3.2 GHz): 0.13 ns left on the late side at 3.2 GHz
(0.4 ns at 4.1 GHz), less the static phase error; the model's runs at 12.8 lock and stay locked (lol = 0).
Lock: 2^lockk_lg = 256 good periods in a row (a frequency error f walks the phase 4 ns x f a
period through the 2 ns window, so this bounds f below 0.2%). Loss: while locked, periods go in
blocks of 2^lolwin_lg = 64; the lol_bad = 4th bad period in one block drops lock. Cleared by the
sequencer outside CLOSE, LOCKED and MANUAL (an open loop near the right frequency never shows
lock).

## Gain calibration (kc_gaincal)

csel = sgn(E) steers the pump's charge for the modulator's error and the DAC's cancelling charge
into half a (E >= 0) or b; the halves' differential voltage integrates (1 - g) sum|E| Icp Tvco /
C1h, so q = 1 (cala > calb) means the DAC gain g is too low and the trim goes **up** (trim 0..31,
16 nominal, about 1.4% a step). An integrate-and-dump loop whose error does not depend on the
comparator's offset. kc_gaincal.sv's
header is the full description; in short (the reasons and the model's figures: docs/calibration.md):

1. Enables: the offset trim runs in CLOSE and LOCKED (cal_os_run), the gain windows only in LOCKED
   (cal_run), both with cal_en = 1, trim_ovr_en = 0 and manual = 0; a phase whose enable falls is
   frozen with eq = 0 and its window restarts when it returns.
2. Offset trim (skipped with os_ovr_en): eq = 1 for a dump of 16 periods, then 128 bang-bang steps
   (one every second period: a code changed at ref fall k races the evaluation at fall k, so that
   decision is skipped), the code kept the mean of the codes after the last 64, rounded; then a bias
   vote at the kept code (eq = 1) of 128 evaluations over 129 periods (the first after the code change skipped; one short of 128 until the issue "A sign-off that fits its time"): bias = ups - downs. The kept code leaves up to
   half an LSB (0.09 to 0.16 mV) plus the mean's error, against about 0.1 mV a 1% of gain error at the
   end of a 128-period window; with the comparator's noise (0.36 to 0.48 mV rms) the vote is linear
   in that residual, so every gain decision is taken against the offset's share of its own vote,
   bias x (M/4) / 128, instead of 0.
3. Gain windows: a dump of 16 periods (eq = 1), then M periods with eq = 0; the decision is a vote
   over the window's last quarter against the offset's share; a **dead band**: the trim moves only
   when the vote's margin is at least 2 sqrt(M/4), twice the noise of a vote with no signal
   (noise alone crosses it one way about 2% of the time, against a signal far less). Binary search
   from trim_ovr (16): steps 8, 4, 2, 1, every window 128 periods; a vote in the dead band moves
   nothing but the step still halves, so a trim within about a step of the balance stays (the
   first design's coin flip at 128 periods threw the search a step off for good). Tracking: +-1
   steps, windows from 256 periods, doubling after each vote in the dead band, up to 2048; a
   decisive vote keeps the length (the balance is a step or more away, where short windows decide
   well), so a search left k steps off is repaired in about k windows of 1.1 us.
4. Signal: a window with fewer than M/4 divider edges of |E| >= 1/8 VCO period (counted in the
   divider domain, kc_requant's big and kc_divmon's sgray), or any window with cancellation off,
   moves nothing and advances nothing: nosig = 1, state 9. An integer word holds the trim for as
   long as it lasts; the calibration resumes where it was when a fractional word returns.
5. cal_done: two successive decisive +-1 decisions in opposite directions (the balance bracketed:
   the trim lies within a step of it), or a tracking vote in the dead band in a window of 512
   periods or more (a step's error would have been decisive there), or a passed reach test at trim
   0. Cleared when cal_fail rises and at each new lock after a freeze.
6. Ends and cal_fail: a decisive tracking decision asking beyond trim 0 or 31 starts reach tests,
   windows of 512 periods at the end code with no move. At trim 0 (the DAC too strong) the DAC's
   pulse is dropped on one divider edge in 53 (kc_requant, gate through a synchroniser), so the test
   asks whether g(0) (1 - 1/53) is still above 1: whether the residual exceeds 1.89%, just inside
   the specification's 2%. At trim 31 there is no stronger code to measure with, so a test asking up
   fails whatever the residual (a listed miss of the logic bench, signoff/pending). fail_n = 2
   failed tests in a row raise cal_fail (sticky until the disable); a passed test or a move clears
   the count.

The logic's self-checking bench (tests/logic/tb_kc_logic.cpp, part 3) runs these against the
simple plant of tests/logic/dut.h (not the model); the model's figures over seeds and mismatch are
in docs/calibration.md.

## Manual mode and the reset timing contract

manual = 1 (the transistor loop bench): no hold, no eq, no band search, no calibration; band =
band_ovr, trim = trim_ovr, offset code = os_ovr, from the register write on (also while pll_en =
0, so the ring holds its band from the first write). The lock detector runs (lock, lol).

rst_n low: every register to its reset value and every domain into reset at once. pll_en low
(or EN = 0, rst_n low, or cfg_err): the divider domain's synchroniser clears at once and with it the
MASH accumulators (E = 0), the y register (m = NINT at once, before any clock edge: in reset m's
nint is nint_c from kc_regs, not the divider domain's word register, which loads kc_regs' word at
every divo fall while the domain is in reset, so it holds it by the first MASH step), the DAC
outputs (d = 0, sgn = 0, csel = 1, cselb = 0) and the dither LFSR (17 bits, seed 0x193A1); the
reference domain likewise (state 0, hold = 0, eq = 0, lock = 0, lol = 0, cal_done = cal_fail = 0).
pll_en rising (with EN = 1 written before; otherwise the later of the two counts, and the same
holds below): the divider domain's synchroniser lifts its reset at the second falling edge of
divo after pll_en rises; the third takes the first MASH step. **Counting R0 as the first rising
divo edge after pll_en rises, R0, R1, R2 carry m = NINT and d = 0, and R3 is modulated edge 0,
with E[0] = 0** (the same contract as the modulator-only logic had after its rst_n rose). With sq = 1
the segmented quantizer's pipeline adds eight: **R0..R10 carry m = NINT and d = 0, R11 is modulated edge 0
(E[0] = 0)**. The
reference domain leaves reset at the second falling edge of ref after pll_en rises, and the
state goes 0 -> 1 (manual) or 0 -> 2 (cold start) at the next fall.

## Modulator timing contract (divider edge k = k-th modulated rising edge of divo)

The m present at edge k sets the length N_k (VCO periods) from edge k to k+1. After the falling
edge that follows edge k the logic presents m = N_{k+1} = nint + y and, for edge k+1, the DAC code
from E[k+1] = sum over j <= k of (N_j - nint - x), x = frac/65536. E > 0: the divider edge is
late, the pump sources, the DAC sinks: sgn = 1 (code > 0, only possible when E > 0); d = |code|.
csel = 1 when E >= 0, cselb = !csel, with the same edge's code. cancel_en = 0: d = 0 (sgn, csel
still follow E). The requantizer: v = 63 E plus a uniform 8-bit dither u in [0, 1) LSB below the
integer cut, floor: the error c - 63 E lies in (-1, 1) LSB, beyond half an LSB on about a quarter
of the edges, mean zero (the bench holds both).

## The segmented quantizer's mode (CTRL bit 6, sq)

kc_segq.sv's header has the quantizer (topology, the matrices, the ranges, the pipeline, the random bits and
their reasons). In kc_logic: m_q takes nint_sq + y_sq (the quantizer's flops: the NINT of y's own sample) and
the requantizer its E/2 (e, e_int, e_res in the MASH's form) through a mux selected by sq; the requantizer's
arithmetic is unchanged, so the code is floor(63 E/2 + u): one LSB is 2/63 VCO period of pump charge, and the
DAC's pulse of 4 VCO periods (w4 = dout[58]; kc_div counts it) doubles its charge a code, so the trim that
balances the MASH's cancellation balances this one (the model's calibration lands on the same trim, +-1, at
every corner and word it ran). csel = (E >= 0) exactly; big (the calibration's signal count) is |E/2| >= 1/8,
|E| >= 1/4. The mode not selected is held in reset: the MASH's clear is div_rst_n & ~sq, the quantizer's
div_rst_n & sq, so in the MASH mode the quantizer's 411 flops keep their values, their clock gated off (kc_icg,
en = sq; since the issue "A clock an SoC can plug in"), and in the SQ mode the MASH's keep theirs (the MASH's
clock is not gated: its tree is as before). m's reset mux takes its select from its own copy of the reset synchroniser (u_div_rsync_m), off
the domain reset's high-fanout net (m has half a divo period to the pin). The MASH
mode is the logic as before to the bit (kcsim's series identical at 16.4, 12.8, 19.2). Ranges: m in 10..22
(NINT - 2..NINT + 3; N = 10 only below 13), E in (-2, +2) VCO periods.

## d_cosim (ngspice 45): library, syntax and bit order

`make logic` builds `build/logic/kc_logic.so` with `ngspice vlnggen` (in build/logic/vl/; the
name is vlnggen's own, from the `kc_logic.v` link to kc_logic.sv). It uses a copy of vlnggen's
shim with 64-bit bit masks, because the stock shim's `1 << bit` cannot reach bits above 30 of a
port (dout is 61 bits; docs/failures/vlnggen-shim-int-shift.md): **do not build the library with
a bare `ngspice vlnggen`**. vlnggen finds the copy through `set sourcepath = ( ./shim ... )` in
the build folder's .spiceinit: a path relative to the folder vlnggen runs in, because ngspice
lowercases every word of that command and an absolute path with a capital letter would miss the
copy (`make logic-path-test` builds from a folder with capitals, after a control run showing the
lowercasing). Every Verilated build of kc_logic uses `--x-initial-edge`: the first evaluation
with rst_n = 0 applies every asynchronous reset (without it a domain whose reset starts low never
sees an edge and its flops start at 0, not at their reset values).

The vector elements in SPICE go **MSB first**: element 0 of the input list is din[26], the last
is din[0]; element 0 of the output list is dout[60], the last is dout[0] (d_cosim does not check the
list's length: a list one element short shifts every output by a bit). From
benches/cosim/smoke.cir:

```
Alogic [ a3 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  a2 a1 a0  we cfgclk cmpq pllen rstn ref divo ]
+ [ oe ls w4 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+   s3 s2 s1 s0 lol cerr cfail cdone lock oss o4 o3 o2 o1 o0 holdb hold eqb eq
+   t4 t3 t2 t1 t0 b3 b2 b1 b0 cselb csel sgn d5 d4 d3 d2 d1 d0 m4 m3 m2 m1 m0 ] kclogic
.model kclogic d_cosim simulation="./kc_logic.so" delay=10p
```

(all digital nodes; analog signals enter through `adc_bridge(in_low=0.35 in_high=0.35
rise_delay=10p fall_delay=10p)` and leave through `dac_bridge(out_low=0 out_high=0.7
t_rise=20p t_fall=20p)`; XSPICE's default 1 ns delays must not be left in). `simulation=` is a
path relative to ngspice's working directory. A register write in a deck: PWL sources on
cfg_wdata, cfg_addr and cfg_we (through the adc_bridge) valid around a cfg_clk rising edge, all
while EN = 0; the smoke deck writes CTRL (manual), OVR and then EN = 5 (the enable with oe_on) that way. A deck that keeps
FRAC and NINT at 16.4 needs only those three writes.

## For the transistor loop bench (manual mode)

- The presets are registers now: write OVR (addr 3: band_ovr [3:0], trim_ovr [8:4], os_ovr [14:9])
  first, then CTRL (addr 2: manual = 1 with cancel_en = 1: 5; with the segmented quantizer, sq = 1: 69,
  and the deck's output list carries w4 = dout[58] to kc_div; with the low-spur configuration, ls = 1 (bit 7):
  133 with the MASH, 197 with sq (the loop deck writes 253 = 125 | 128, with the band, trim and os overrides),
  and the list's element ls = dout[59] goes to kc_analog's ls; the first element, oe = dout[60], goes to the node
  oe_l, for kc_analog's port oe), and NINT/FRAC only for a word
  other than 16.4 (their reset values), and last EN (addr 8) = 5, the enable with oe_on (the output gate on from
  the start; 1 without the gate, where the clock output would wait for lock) (without the enable the
  sequencer stays in IDLE whatever pll_en does). band and trim follow the OVR write at once (one cfg_clk
  edge plus d_cosim's delay), so writes early in the run (for example cfg_clk edges 50 ps apart
  from 50 ps on) give the ring its preset band within a few hundred ps; before the first write the
  outputs carry the reset values (band 8, trim 16), and at the operating point every d_cosim output
  is 0 (docs/failures/loop-logic-inputs-late.md).
- Hold the logic with **pll_en = 0**, not rst_n: rst_n = 0 clears the registers (band back to 8).
  rst_n = 0 only at the very start (the power-on evaluation), pll_en = 0 until the loop starts;
  the R0..R3 contract counts from the later of pll_en's rise and the EN write (the decks write EN
  first). A preset run that must start like the loop needs
  the same writes at the same times.
- ref must run (din[1]) for the state code to reach 1 and for lock/lol; it does not touch m, d, sgn,
  csel, band or trim in manual mode.

## For the C++ model

`make logic-vl` (mk/logic.mk) Verilates kc_logic (`verilator --cc --build --x-initial-edge`, no
main, -O2) into `build/logic/vlcc/` and leaves two static libraries there. Make variables, defined
in mk/logic.mk (included by the top Makefile, so usable from mk/model.mk):

| variable | value |
|---|---|
| `LOGIC_VL_LIB` | `build/logic/vlcc/libVkc_logic.a` (the file target to depend on; `logic-vl` builds it) |
| `LOGIC_VL_CXXFLAGS` | `-Ibuild/logic/vlcc -I$VERILATOR_ROOT/include -I$VERILATOR_ROOT/include/vltstd` (absolute paths) |
| `LOGIC_VL_LIBS` | `build/logic/vlcc/libVkc_logic.a build/logic/vlcc/libverilated.a -pthread` (link line, in this order) |
| `LOGIC_VL_DIR` | `build/logic/vlcc` |

Use: `#include "Vkc_logic.h"` and `"verilated.h"`; `VerilatedContext ctx; Vkc_logic top{&ctx};`
`top.din` is a `uint32_t` (27 bits), `top.dout` a `uint64_t` (61 bits); set `din`, call
`top.eval()` after every change of an input (one edge at a time: change one clock bit, eval).
Power-on: the first `eval()` with din = 0 (rst_n = 0, pll_en = 0) applies every asynchronous reset
(registers to their reset values, modulator, dither seed, csel = 1); then set rst_n = 1 and keep
pll_en = 0 until the registers are written. A register write: set cfg_addr (bits 2:0 at din[9:7],
bit 3 at din[26]), cfg_wdata, cfg_we = 1 with cfg_clk = 0, eval; cfg_clk = 1, eval; cfg_clk = 0,
cfg_we = 0, eval (the configuration while EN = 0; then EN = 1, address 8). A read: cfg_addr, cfg_we
= 0, cfg_clk = 1, eval: dout[57:42] is the register. The
comparator's q must change only just after ref's falling edge (its evaluation); the logic samples
it on ref's rising edge. The divider domain's word register `wword` ({NINT, FRAC}, 21 bits) is
`/*verilator public_flat_rd*/`: `top.rootp->kc_logic__DOT__wword` (include
`Vkc_logic___024root.h`); read just before a falling edge of divo it is the word of the m presented
after that edge (the model's E bookkeeping, model/README.md). With sq = 1 the word of that m is the one
that rode along the segmented quantizer's pipeline: `kc_logic__DOT__u_sq__DOT__word_o`, valid once
`kc_logic__DOT__u_sq__DOT__v_o` is 1 (before it m takes wword's NINT), both public_flat_rd too (model/logic.cpp
reads them). The comment does not change synthesis:
`make logic-synth`'s log has the same hash with and without it. tests/logic/dut.h is a worked example (a driver and an event-driven
plant).

## Checks

- `make logic-test`: tests/logic (Verilator; a C++ checker of the modulator contract with its cases in
  tests/cases/logic/cases.txt, and tests of the registers, cfg_err, state codes, case reader, band
  search, lock detector and calibration against the event-driven plant of tests/logic/dut.h; the word
  change: a staged FRAC alone changes nothing, even across a restart; NINT commits and m follows the new
  word within 4 cycles; commits out of range and in flight are refused; after a change while
  tracking the sequencer goes to SETTLE with lol = 0, finds the new band and relocks; since the issue "A
  sign-off that fits its time", a test for each slip of its review: no commit while cfg_err = 1, the
  acknowledge synchroniser's two stages, wreq cleared when the loop stops, a W1C losing to an event at the same
  edge, cfg_err's boundaries, the reach test's gate at trim 0 only (none dropped at trim 31, 1 in 53 at 0), the
  bias vote's exact count (cal-bias-vote-exact-oslen-2)); since the issue "A clock an SoC can plug in", the
  output enable (regs-en-oe-readback; oe-auto-cold-start-and-loss: oe 0 until lock, rising and falling with
  lock at the same fall, oe = lock at every fall; oe-auto-word-change; oe-disable-clears-at-once: EN = 0,
  pll_en = 0, rst_n = 0 in auto and forced on; oe-forced-off-while-locked; oe-forced-on-before-lock, with
  cfg_err; oe-crossing-11-00-unlocked: 11 -> 00 at one edge and a single-sample 10 between them, with a
  control that 10 held 3 periods shows; oe-manual-follows-lock); last line "N passed, M failed".
- The register block (docs/registers.md, "What checks it"): tests/logic's regs-*, enable-ordered-*,
  status-readback-matches-pins, lol-sticky-and-cleared and lock-fail-tries-* tests, and the logic bench's
  register cases.
- `make segq-test`: tests/logic/tb_kc_segq.cpp, kc_segq alone (Verilator, its internals read through
  --public-flat-rw in that build only): at 11 words (16.002, 16.998, 13.001, 19.199, 16.5, 16.25, 16 + 1/3,
  12.8, 19.2, 16.4, 16) and 3 seeds, every sample rebuilt from the block states (Property 1, y, the datapath's
  s_d), E exact and below 2, e and e_int/e_res, |mean(y) - x| < 2/N, t_d = 0 at the first sample, y = E = 0
  before the first output, the blocks' draws distinct (lags 0..16) and uniform, a word change exact; pooled over
  23 independent streams and one long one (400000 samples at 16 + 1/3), the transition frequencies against
  A_o/A_e per block and parity (5 sigma, rows of at least 1600 samples) and the datapath's s against S_o/S_e
  (S is A relabelled by s = t[n] - t[n-1], checked on the printed matrices too: not a second statistical test),
  the draw-to-state map exactly (16 p draws each), the blocks' independence from the block states alone (a
  chi-square of every pair's choices at lags 0 and 1, |z| <= 6; a bit shared by two blocks in the RTL and the
  bench's LFSR reader alike fails it: bit 0 of blocks 0/1 z 27, of 6/9 z 13, bit 3 of 5/12 z 6053, run here), and
  the checkers against a swapped row, a halved probability, a zero cell and simulated blocks sharing a bit must
  fail; "N passed, M failed", about 15 s. The sq-* cases of `make logic-test` check the mode through kc_logic (R0..R10, y in -2..+3, |E| < 2, csel,
  the code against 63 E/2, the requantizer's statistics, w4).
- `make cosim-smoke`: benches/cosim, 20 cycles at 250 MHz in ngspice, manual mode with registers
  written through cfg_clk; m/d/sgn/csel at R0..R19 must equal the Verilator bench's for frac
  26214, and band/trim/os/state the registers' and MANUAL.
- `make logic-path-test`: the d_cosim library built from a copy of the sources in a folder whose
  path has capital letters, with the 64-bit shim.
- `make logic-lint`: `verilator --lint-only -Wall` on the design; fails on any warning.
- `make logic-synth`: yosys with the slang front end (`read_slang`), generic `synth -top kc_logic`,
  `check -assert`; fails on any error or latch; prints the cell count (log build/logic/yosys.log).
- The closed-loop cases (cold start at several words, band search at each corner's fitted ring,
  loss of lock, calibration from +-5% and +-10%, the failing calibration) belong to the logic
  bench around the model (benches/logic).
