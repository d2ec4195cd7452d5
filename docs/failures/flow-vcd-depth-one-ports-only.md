# The logic's activity: a VCD of the netlist's nets annotated 68 pins of 21,510

**Seen:** the first replay of kcsim's trace into the routed netlist (Icarus, flow/replay_tb.v) dumped the
netlist module's own signals ($dumpvars depth 1: its nets and ports). OpenSTA's read_vcd (-scope
kc_replay_tb/dut) then reported "Annotated 68 pin activities", vcd 68, unannotated 21,442: the 26 + 42
port bits only, and the power moved from 0.47059 to 0.51060 mW where the full annotation gives 0.65565.

**Cause:** read_vcd annotates pins, and a flat netlist's VCD at depth 1 names nets: the reader finds a
pin for a port's name, not for an internal net's (net999, \u_mash.acc1[3]). The same holds for an RTL VCD
of the Verilated logic (its names are registers and wires of the source, not the netlist's pins).

**Fix:** $dumpvars depth 2, the cell instances' scopes with their pins (A, B, Y, CLK, QN, ...): every one
of the 21,510 pins annotated, the VCD about twice the size (34 MB for 2048 reference periods). timing.tcl
prints the coverage (activity_coverage_pct) and fails when no pin is annotated.
