# Register writes landed while the loop ran: the enable was not ordered with the writes

**Seen (the review of the issue "A clock for a real clock tree", repair 4, a Verilator harness):** kc_regs took
pll_en through a 2-flop synchroniser into cfg_clk (en_s) and refused writes only while en_s = 1, so writes on
the first two cfg_clk edges after pll_en rose were accepted. The divider and reference domains leave reset two
of their own edges after pll_en, so with cfg_clk slower than ref (or stopped and restarted) a field could change
while the sequencer already ran: the premise of the cfg_clk false path (the fields change only while the other
domains are in reset) did not hold. Writes refused while enabled said nothing; the status left only as raw
reference-domain pins; lol cleared only with pll_en; a loop that could not lock retried for ever.

**Cause:** the enable was an asynchronous pin, and the write gate was its synchronised copy: any synchroniser
adds latency, and the writes in that latency land out of order. Gating the writes with the raw pin instead
would race every write flop against an asynchronous edge (a partial write, metastable register bits).

**Fix:** the enable is a register bit, EN (address 8), a flop of the cfg_clk domain, written in the same order
as every other write: a configuration write lands only at an edge where EN was 0, and the other domains leave
reset through their synchronisers of en_n = rst_n & pll_en & EN, so after the writes. pll_en stays a hardware
enable (both are needed) but gates no write. Refused writes raise werr, refused commits cerr; every register and
the status read back (the status through a request/acknowledge snapshot, no raw multi-bit sample); lol_f is a
sticky, write-one-to-clear copy of the losses of lock; SEQ2.tries bounds the attempts (state 10 FAIL,
lock_fail). docs/registers.md has the map and the order of operations. A mutation run (not committed) with the
write gate put back on en_s failed tests/logic's four enable and write-block tests; one with the W1C removed
failed the lol test.
