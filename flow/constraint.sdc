# flow/constraint.sdc: timing constraints of the logic (top kc_logic), for the kit's stock OpenROAD
# flow (asap7) and for flow/timing.tcl. Units are the asap7 libraries': ps and fF.
# Clocks, crossings and the bit map: the logic's description ("logic/: the kiloclock-fracn logic
# (synthesisable SystemVerilog)"), sections "Clocks", "Clock-domain crossings" and "Vector bit map".
# Names of registers are the flat names yosys gives them (the layout is timed flat).

current_design kc_logic

# ---------------------------------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------------------------------
# clk_div = divo (din[0]), the divider's output; every divider-domain flop on its FALLING edge.
# Period: the fastest divo the logic can see, band search included: the top band over the smallest
# divide value the search uses, 11 (NINT 12 minus the MASH 1-1's -1; the divider covers 11..21), at the
# top of the control window (0.42 V). The ring and the logic share the die's process corner, so the
# period follows the corner being timed:
#   fast corner: the oscillator bench's top band at ff is 10.351 GHz (range_high at ff, CI's run):
#     10.351 GHz / 11 = 941 MHz, 1063 ps. The clock is 1000 ps (1 GHz), 6% above it, for a control voltage
#     beyond the window's top during acquisition.
#   slow corner: the top band at ss is 5.649 GHz (range_high at ss, CI's run): 5.649 GHz / 11 =
#     513.5 MHz, 1947 ps. The clock is the fast corner's 1000 ps all the same: the slow corner is timed
#     with the fastest divo of any corner, so the logic meets every ring it may be paired with (it was
#     1800 ps, 1947 ps less 8%, until the modulator path was cut: kc_mash11 registers 63 times the
#     residue, the failure note "The logic's stock flow: the slow corner missed setup by 0.67 ns with
#     divo at 1 GHz").
# One period for both corners, so the stock flow (both corners loaded in one session, one clock)
# repairs the slow corner's setup paths at the period timed; flow/timing.tcl names the corner in
# FLOW_CORNER (the power's clocks there).
# In operation divo runs at 4.1 GHz / 16.4 = 250 MHz.
# Waveform: 50% here. The real divo is high for 4 VCO periods of a cycle of 11 or more (low for 7/11
# of the period or more), and the divider captures m on divo's RISING edge; the outputs launched on
# the falling edge (m, d, sgn, csel, cselb) therefore have the fall-to-rise (low) time, at least 7/11
# of the period, of which a 50% waveform grants only half: conservative.
set clk_div_period 1000
create_clock -name clk_div -period $clk_div_period -waveform [list 0 [expr {$clk_div_period / 2}]] \
  [get_ports {din[0]}]

# clk_ref = ref (din[1]): the 250 MHz reference, 50% duty; its domain's flops on the falling edge,
# one (cmp_r in kc_gaincal) on the rising edge.
set clk_ref_period 4000
create_clock -name clk_ref -period $clk_ref_period -waveform {0 2000} [get_ports {din[1]}]

# cfg_clk (din[5]): the SoC's register clock, rising edge. The specification is silent on its rate:
# 2000 ps (500 MHz) is the project's stated assumption. cfg_clk may stop in operation; it must run while the
# word is changed with pll_en = 1 (kc_regs' en_s and the word change's acknowledge move on its edges) and for
# the status read back through the register block (its snapshot handshake moves on its edges).
set cfg_clk_period 2000
create_clock -name cfg_clk -period $cfg_clk_period -waveform {0 1000} [get_ports {din[5]}]

# Clock uncertainty (jitter and margin), setup and hold.
set_clock_uncertainty 10 [all_clocks]

# 5% derate on cell and net delays, clock and data paths: early 0.95, late 1.05 (the 5% on the clock
# paths that the specification asks for; on data paths stricter than needed).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------------------------------------------
# Ports: transition and load (ps, fF)
# ---------------------------------------------------------------------------------------------------
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# ---------------------------------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------------------------------
# cmp_q (din[4]): the calibration comparator, clocked by ref, evaluates on ref's FALLING edge and holds
# q until the next fall; the logic samples it on ref's rising edge (cmp_r). Its delay from ref's fall
# (cmp bench, cmp_delay_ps): 41 ps at ff, 57 ps at tt, 83 ps at ss. Budget: at most 200 ps (2.4 times
# the ss figure, for wires and small inputs), at least 20 ps (half the ff figure). Both count from ref
# at the port, which is where the comparator's clock is.
set_input_delay -clock clk_ref -clock_fall -max 200 [get_ports {din[4]}]
set_input_delay -clock clk_ref -clock_fall -min 20 [get_ports {din[4]}]
# With CTRL's ls (the low-spur configuration) the comparator evaluates on ref's RISING edge (kc_cmp's ls; its q 37
# to 89 ps after the rise, the cmp bench's ls check) and kc_gaincal's falling-edge flops take q itself (cmp_v), half a
# period later: the same 200 ps, launched from the rise, for the setup checks (-add_delay keeps the fall's launch
# too); the hold checks keep the fall's 20 ps (with ls the rising-edge flop cmp_r is not read).
set_input_delay -clock clk_ref -max 200 -add_delay [get_ports {din[4]}]

# cfg_we, cfg_addr, cfg_wdata (din[25:6], and din[26], the address's bit 3): from the SoC, launched on
# cfg_clk's rising edge (assumed: valid at most 20% of the period after the edge, unchanged for at least 50 ps
# after it).
set cfg_inputs [get_ports {din[6] din[7] din[8] din[9] din[10] din[11] din[12] din[13] din[14] din[15]
  din[16] din[17] din[18] din[19] din[20] din[21] din[22] din[23] din[24] din[25] din[26]}]
set_input_delay -clock cfg_clk -max [expr {0.2 * $cfg_clk_period}] $cfg_inputs
set_input_delay -clock cfg_clk -min 50 $cfg_inputs

# ---------------------------------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------------------------------
# m, d, sgn, csel, cselb (dout[13:0]): launched on divo's falling edge, captured by the divider (m) on
# divo's rising edge, which the pump and the DAC act around: output delay against divo's RISING edge
# with a setup budget of the divider and the DAC of 50 ps, and no hold requirement beyond 0 ps.
set div_outputs [get_ports {dout[0] dout[1] dout[2] dout[3] dout[4] dout[5] dout[6] dout[7] dout[8]
  dout[9] dout[10] dout[11] dout[12] dout[13]}]
set_output_delay -clock clk_div -max 50 $div_outputs
set_output_delay -clock clk_div -min 0 $div_outputs

# band, trim, eq, eqb, hold, holdb, os, oss, lock, cal_done, cal_fail, lol, state (dout[35:14] and
# dout[41:37]): launched on ref's falling edge, for the ring, the DAC, the loop filter, the comparator
# and the SoC; they must settle before ref's next rising edge (the PFD's edge) with 200 ps to spare.
# With CTRL's ls, eq and eqb come from a flop on ref's rising edge (kc_logic eq_r), timed here the same way;
# ls (dout[59], kc_pfd's dn stretch) is CTRL's ls and not hold, hold's flop on ref's fall. oe (dout[60], the
# output enable to kc_buf's en, the issue "A clock an SoC can plug in") is a flop on ref's fall (kc_oe's oe_q in kc_logic's u_oe),
# timed the same way: kc_buf synchronises it to the ring's own clock, so no edge of ref bounds it in the
# analog part; the 200 ps before ref's rise only keeps its wire short, like the other outputs'.
set ref_outputs [get_ports {dout[14] dout[15] dout[16] dout[17] dout[18] dout[19] dout[20] dout[21]
  dout[22] dout[23] dout[24] dout[25] dout[26] dout[27] dout[28] dout[29] dout[30] dout[31] dout[32]
  dout[33] dout[34] dout[35] dout[37] dout[38] dout[39] dout[40] dout[41] dout[59] dout[60]}]
set_output_delay -clock clk_ref -max 200 $ref_outputs
set_output_delay -clock clk_ref -min 0 $ref_outputs

# cfg_err (dout[36]): combinational from the register flops (cfg_clk domain), for the SoC; cfg_rdata
# (dout[57:42]): the register block's read data, a flop on cfg_clk's rising edge, for the SoC's bus, which
# takes it at the next rising edge: the same 20% of the period. w4 (dout[58]): CTRL's sq, a register flop
# (cfg_clk domain) straight to kc_div's w4, quasi-static (written only while EN = 0, the divider domain then
# in reset): timed with these, the same 20% of the cfg_clk period.
set cfg_outputs [get_ports {dout[36] dout[42] dout[43] dout[44] dout[45] dout[46] dout[47] dout[48] dout[49]
  dout[50] dout[51] dout[52] dout[53] dout[54] dout[55] dout[56] dout[57] dout[58]}]
set_output_delay -clock cfg_clk -max [expr {0.2 * $cfg_clk_period}] $cfg_outputs
set_output_delay -clock cfg_clk -min 0 $cfg_outputs

# ---------------------------------------------------------------------------------------------------
# Crossings (the logic's description, section "Clock-domain crossings"), each with its reason
# ---------------------------------------------------------------------------------------------------
# pll_en (din[3]): asynchronous. Every path from it ends at an asynchronous clear (the reset synchronisers
# u_div_rsync, u_div_rsync_m and u_ref_rsync, through en_n) or at the D input of the word change's run
# synchroniser u_regs.u_en_sync (pll_en does not gate the writes: the register EN does, in the cfg_clk
# domain): assertion needs no clock and release is synchronous to each domain through its own 2-flop
# synchroniser. It keeps a bound rather than a full false path: at most 1000 ps from the pin to every clear
# and to the synchroniser's D (clock latency ignored; the input delay of 0 is only the paths' reference), and
# no hold or removal check (the release is resampled by the synchronisers). A bound is stricter than the
# false path that the logic's description's table of crossings allows.
set async_inputs [get_ports {din[3]}]
set_input_delay -clock cfg_clk 0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 1000
set_false_path -hold -from $async_inputs

# rst_n (din[2]): the power-on reset. The cfg_clk domain (kc_regs) has no reset synchroniser of its own: the
# integrator's requirement (docs/registers.md "rst_n and cfg_clk"; the issue "A sign-off that fits its time",
# repair 6) is that rst_n may fall at any time but rises synchronously to cfg_clk's rising edge, from a flop of
# the SoC's cfg_clk domain. It is timed so: an input launched on cfg_clk's rising edge like the bus's (valid at
# most 20% of the period after the edge, unchanged for at least 50 ps after it), so that its release is a
# recovery (setup) and removal (hold) check at every kc_regs flop's asynchronous clear, in the path group
# "asynchronous" of flow/timing.tcl's figures. Its other ends are the clears of the other domains' reset
# synchronisers (u_refp_rsync directly; u_div_rsync, u_div_rsync_m, u_ref_rsync through en_n): asynchronous
# there, released through those synchronisers, so bounded like pll_en (1000 ps, latency ignored, no hold or
# removal check), not timed against clk_div or clk_ref. Into clk_ref the clock false path below (from cfg_clk,
# the input delay's clock) takes priority over this bound (OpenSTA: a false path over a maximum delay), so there
# the paths are false; into clk_div the bound holds (599.6 ps of 1000 at the slow corner in the flow run of the
# issue "A sign-off that fits its time", flow/README.md).
set rst_input [get_ports {din[2]}]
set_input_delay -clock cfg_clk -max [expr {0.2 * $cfg_clk_period}] $rst_input
set_input_delay -clock cfg_clk -min 50 $rst_input
set_max_delay -ignore_clock_latency -from $rst_input -to [get_clocks {clk_div clk_ref}] 1000
set_false_path -hold -from $rst_input -to [get_clocks {clk_div clk_ref}]

# cfg_clk -> clk_div and clk_ref: every path between these clocks starts at a register field or at
# cfg_err (kc_regs) and is quasi-static: the fields change only at cfg_clk edges where the register EN was 0,
# while both domains are held in reset (en_n = rst_n & pll_en & EN clears them), and the domains leave reset
# only through their own synchronisers of en_n, two of their clocks after EN rises (cfg_err also enters those
# synchronisers' D inputs). EN itself (u_regs.en) reaches the domains only through en_n, at asynchronous clears
# of the reset synchronisers u_div_rsync and u_ref_rsync: assertion needs no clock, release is resampled there.
# The word change while running adds two paths: the request toggle kc_regs wreq into the 2-flop synchroniser
# u_wreq_sync (an asynchronous sample of a level), and FRAC/NINT into the divider domain's word register wword,
# loaded two divo falls after the toggle flips and held stable by kc_regs until the acknowledge (the
# logic's description, "The word change while running"). The status read-back adds one: the snapshot request
# toggle kc_regs sreq into the 2-flop synchroniser u_sreq_sync on ref's falling edge, a level that flips once
# per snapshot and is not flipped again until the acknowledge is back (like wreq). The snapshot register
# (kc_logic snap) also takes the sequencer's state code, whose decode reads cal_on (register fields) only in
# LOCKED, where those fields are static. Nothing else crosses from cfg_clk, so the
# clock-to-clock false path covers exactly these paths (the outputs that mix register fields with
# domain values, band, trim and os timed against clk_ref and m = nint + y against clk_div, have their
# register part covered here too: static while the loop runs).
# One set of paths is not quasi-static and is bounded instead (the issue "A sign-off that fits its time",
# repair 7): the word's data, kc_regs' FRAC and NINT flops (u_regs.frac, u_regs.nint), into the divider domain
# (wword's load mux, the MASH's x through wload, m's reset mux and cfg_err into the reset synchronisers'
# D). A commit flips wreq and loads FRAC/NINT at the same cfg_clk edge; u_wreq_sync's first flop can take
# the flip at the first divo fall after it, and wword (and the MASH's x, through wload) takes the word at the
# second fall after that one. So the word must arrive within two divo periods of the commit, less the
# synchronisers' and wword's setup and the skew between the two launches and the two captures (tens of ps):
# a datapath-only maximum delay (latency ignored) of 1.5 divo periods, 1500 ps, leaves 400 ps of that. No hold
# check (the data is stable from the commit to the acknowledge). Into clk_ref they stay false (they reach it
# only through cfg_err, quasi-static: a commit keeps it 0). Every other cfg_clk register (all the registers of
# the domain, found by all_registers, but the FRAC and NINT flops) keeps the false path to both clocks.
# The output enable's mode (the issue "A clock an SoC can plug in"): register EN's oe_off and oe_on (u_regs.oe_off,
# u_regs.oe_on), written at any time, cross into the reference domain through the 2-bit 2-flop synchroniser
# u_oe.u_oe_sync on ref's fall, whose pair is taken only when two successive samples agree (kc_oe, "the output
# enable"). The filter's argument needs the two bits to reach the synchroniser's first flops within one ref period
# of each other (a mixed pair then lasts one sample); so these two flops are not in the false path: a datapath-only
# maximum delay of one cfg_clk period (2000 ps, half a ref period), latency ignored, bounds each bit's path and so
# their skew, with no hold check (an asynchronous sample). OpenSTA lets a clock-to-clock false path win over any
# maximum delay (tried here on two kit flops: -reset_path does not lift it), so the false path into clk_ref is
# given by startpoints: every cfg_clk register but these two, and the input ports timed against cfg_clk (rst_n,
# pll_en and the bus: their paths into clk_ref stay false, as with the clock-to-clock form before). The oe flops
# reach clk_ref only at u_oe.u_oe_sync's first stage (and cfg_clk itself through the read mux, timed there).
# Run here before a flow run (the stock flow's synthesis alone, 1_2_yosys.v of this branch, OpenSTA with the slow
# corner's libraries and ideal clocks, 2026-12-22): every setup and hold endpoint's slack the same to the digit
# with this file as with the clock-to-clock form, but the two u_oe_sync first-stage D pins (now max_delay, 1844.6 ps
# of slack, 117 and 118 ps arrival) and dout[60] (new, clk_ref); no hold path from the oe flops.
set word_regs {}
set other_cfg_regs {}
set oe_regs {}
set ref_false_regs {}
foreach reg [all_registers -clock cfg_clk -cells] {
  set name [get_full_name $reg]
  if { [regexp {^u_regs\.(frac|nint)\\?\[} $name] } {
    lappend word_regs $reg
    lappend ref_false_regs $reg
  } elseif { [regexp {^u_regs\.oe_(off|on)} $name] } {
    lappend other_cfg_regs $reg
    lappend oe_regs $reg
  } else {
    lappend other_cfg_regs $reg
    lappend ref_false_regs $reg
  }
}
if { [llength $word_regs] != 21 } {
  error "constraint.sdc: [llength $word_regs] FRAC/NINT register cells found in kc_regs, not 21"
}
if { [llength $oe_regs] != 2 } {
  error "constraint.sdc: [llength $oe_regs] oe_off/oe_on register cells found in kc_regs, not 2"
}
set_false_path -from $ref_false_regs -to [get_clocks clk_ref]
set_false_path -from [get_ports {din[2] din[3] din[6] din[7] din[8] din[9] din[10] din[11] din[12] din[13] din[14]
  din[15] din[16] din[17] din[18] din[19] din[20] din[21] din[22] din[23] din[24] din[25] din[26]}] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency -from $oe_regs -to [get_clocks clk_ref] $cfg_clk_period
set_false_path -hold -from $oe_regs -to [get_clocks clk_ref]
set_false_path -from $other_cfg_regs -to [get_clocks clk_div]
set_max_delay -ignore_clock_latency -from $word_regs -to [get_clocks clk_div] [expr {1.5 * $clk_div_period}]
set_false_path -hold -from $word_regs -to [get_clocks clk_div]

# clk_div -> clk_ref, the divider cycle count: a 16-bit Gray code (kc_divmon) into the 16-bit 2-flop
# synchroniser u_gray_sync on ref's falling edge. One bit changes per divider cycle, so the bus's bits
# must arrive within one divo period of each other: a maximum delay of one divo period with clock
# latency ignored (OpenSTA's -ignore_clock_latency is the datapath-only form), no hold check
# (asynchronous sample). Yosys merges gray[15] with the binary count's bit 15 (the same value), so the
# constraint names the synchroniser's D pins, not the sources.
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_pins {u_gray_sync.s1*/D}] $clk_div_period
set_false_path -hold -from [get_clocks clk_div] -to [get_pins {u_gray_sync.s1*/D}]

# clk_div -> clk_ref, the phase sample: a level that changes at most once a divider cycle, into the
# 2-flop synchroniser u_ph_sync on ref's falling edge; either value is right near a change. Bounded like
# the Gray bus (one divo period, latency ignored), no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_pins {u_ph_sync.s1*/D}] $clk_div_period
set_false_path -hold -from [get_clocks clk_div] -to [get_pins {u_ph_sync.s1*/D}]
# The low-spur configuration's capture flops (kc_capr on ref's rising edge, u_gray_cap and u_ph_cap, in front of the
# two synchronisers above when CTRL's ls is 1): the same bound and no hold check, for the same reasons.
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_pins {u_gray_cap.q*/D}] $clk_div_period
set_false_path -hold -from [get_clocks clk_div] -to [get_pins {u_gray_cap.q*/D}]
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_pins {u_ph_cap.q*/D}] $clk_div_period
set_false_path -hold -from [get_clocks clk_div] -to [get_pins {u_ph_cap.q*/D}]

# clk_div -> clk_ref, the word change's load toggle (kc_logic wld_t): a level that flips once per change,
# into the 2-flop synchroniser u_wchg_sync on ref's falling edge. Bounded like the phase sample (one divo
# period, latency ignored), no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_pins {u_wchg_sync.s1*/D}] $clk_div_period
set_false_path -hold -from [get_clocks clk_div] -to [get_pins {u_wchg_sync.s1*/D}]

# clk_ref -> cfg_clk: the word change's acknowledge toggle (kc_logic wseen_t) into the 2-flop synchroniser
# kc_regs u_ack_sync, the status snapshot's acknowledge toggle (kc_logic sack_t) into kc_regs u_sack_sync, both
# on cfg_clk's rising edge, and the snapshot itself (kc_logic snap, reference-domain flops) into kc_regs' copy
# st_q: the only paths between these clocks (cfg_err and the read data, the outputs timed against cfg_clk,
# come from cfg_clk flops). The toggles are levels that flip once per change or snapshot; the snapshot is
# data with a toggle handshake: loaded at the ref fall that flips sack_t and copied two or more cfg_clk edges
# after the toggle reached u_sack_sync, and not loaded again before the next request has crossed. All are
# bounded by one cfg_clk period, latency ignored, no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks cfg_clk] $cfg_clk_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks cfg_clk]

# clk_div -> clk_ref, the calibration's signal count (kc_divmon sgray: divider cycles whose edge had
# |E| >= 1/8, an 8-bit Gray code, a flop output) into the 8-bit 2-flop synchroniser u_sgray_sync on ref's
# falling edge: one bit changes per divider cycle at most, so it is bounded like the cycle count's Gray bus
# (one divo period, latency ignored), no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_pins {u_sgray_sync.s1*/D}] $clk_div_period
set_false_path -hold -from [get_clocks clk_div] -to [get_pins {u_sgray_sync.s1*/D}]

# clk_ref -> clk_div, the calibration's reach-test gate (kc_gaincal gate, a flop on ref's falling edge)
# into the 2-flop synchroniser u_gate_sync on divo's falling edge: a level that changes once a window, at
# the start of its 16-period dump, so that it has settled long before the window integrates. Bounded by one
# divo period (latency ignored), no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins {u_gate_sync.s1*/D}] $clk_div_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins {u_gate_sync.s1*/D}]

# ref pin -> clk_div: ref's level sampled by u_divmon.ph_s[0] on divo's falling edge and resolved by
# ph_s[1]: an asynchronous sample, which may go metastable only when ref's edge is near divo's fall, at
# the border of the phase window, where either answer is right. Besides it the divider domain takes only
# the reach-test gate (above) from the reference domain.
set_false_path -from [get_clocks clk_ref] -to [get_pins {u_divmon.ph_s[0]*/D}]
# With CTRL's ls the phase window's sample is ref's level at divo's RISING edge (u_divmon.ph_r, the issue "A low-spur
# configuration"), the same kind of asynchronous sample, resolved by ph_s before the lock detector reads it: in CI's
# run of 107f67e without this line its hold check failed (-0.096 ns slow, -0.060 ns fast), the only violations.
set_false_path -from [get_clocks clk_ref] -to [get_pins {u_divmon.ph_r*/D}]
