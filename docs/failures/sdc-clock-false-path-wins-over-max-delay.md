# A clock-to-clock false path hid the bound on the output enable's crossing

**Seen (branch oe28, the issue "A clock an SoC can plug in", 2026-12-22):** the crossing of EN's oe_off and oe_on
into the reference domain (kc_logic u_oe_sync, a pair filtered by two agreeing samples) needs the two bits' paths
to arrive within one ref period of each other, so flow/constraint.sdc was to bound them with a datapath-only
`set_max_delay` of one cfg_clk period. With main's `set_false_path -from [get_clocks cfg_clk] -to [get_clocks
clk_ref]` in place, OpenSTA (the `sta` on this machine) reported "No paths found" to the synchroniser's D pin, with
the point-to-point maximum delay and with the same command given `-reset_path`: tried here on a netlist of four of
the kit's DFFHQNx1 cells (two on each clock), the bound shown only once the clock-level false path was gone.

**Cause:** SDC's exception priority: a false path wins over a maximum delay, whatever their from/to specificity;
OpenSTA's `-reset_path` does not split a clock-to-clock false path.

**Fix (this branch):** the false path into clk_ref is given by startpoints, every cfg_clk register but the two
oe flops, and the input ports timed against cfg_clk (rst_n, pll_en, the bus), so nothing else changes; the oe
flops get the 2000 ps bound and no hold check. Checked pre-layout on the stock flow's synthesis of this branch
(1_2_yosys.v, the slow corner's libraries, ideal clocks): every endpoint's setup and hold slack equal to the digit
under the old and the new file, but the two u_oe_sync D pins (now bounded: 1844.6 ps of slack) and dout[60] (new).
