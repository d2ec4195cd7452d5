# The logic's stock flow: the SPEF lost every clock buffer's pins

**Seen:** the bench's run of 542b673 passed (violations 0, slack at both corners met), but each timing
session's log held 322 warnings from read_spef, STA-1648 "instance clkbuf_4_11_0_din\[0\]:A not found"
and STA-1650 "net clkbuf_4_11_0_din\[0\] not found", for all 51 clock buffers of the three trees. The
flow's own final report step printed the same 322 warnings. The clock trees' connections to their
buffers were read without parasitics, so the clock latencies and the hold slack rested on incomplete RC.

**Cause:** the clock tree builder names its buffers after the clock nets, whose names come from the ports
din[0], din[1] and din[5]: the database holds clkbuf_4_11_0_din[0] with raw brackets. Names read from the
netlist keep theirs escaped in the database (u_band.st\[1\]$_DFF_NN0_). The SPEF writer escapes both; the
reader maps the escaped name back to the second kind only.

**Fix:** flow/pre_final.tcl, the flow's PRE_FINAL_REPORT_TCL hook, renames every instance whose name has
raw brackets and no escape (brackets to underscores) before the final step writes 6_final.odb and the
SPEF. A session that renamed the 51 buffers, extracted, wrote and read the SPEF gave no warning.
flow/run.sh now fails on any warning printed while a timing session reads the SPEF: the run had exited 0
with the warnings in its logs only.
