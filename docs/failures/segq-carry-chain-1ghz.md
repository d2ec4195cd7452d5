# The segmented quantizer's carry chain missed the 1000 ps divo at the slow corner by 0.43 ns

**Seen:** the first full flow of the logic with the segmented quantizer (c9324c3: kc_segq in 4 pipeline stages
of 4 blocks), placement's timing repair at the slow corner (WC libraries, placement's estimate): WNS -431 ps,
48 violating endpoints, every one in u_sq (the carries into stage 3, blk[12].cin, and block states t_q); the
repair moved it by 30 ps and the run was stopped there. ORFS's synthesis of kc_segq alone, timed by OpenSTA
with the same libraries at 1000 ps (no wires; 5% derate, 10 ps uncertainty): -1040 ps on the same path.

**Cause:** each block's next carry was written as small additions, (x_0[d] + c + s) / 2 with s from its tables,
selected by the carry in; the stock synthesis extracts full and half adders from such sums (extract_fa, the
platform's FAx1 and HAxp5, 100 to 150 ps each at the slow corner) and merged the carry's select into them, so
a block cost about 0.3 ns on the chain after 0.85 ns of tables, and four blocks made 2.0 ns.

**Fix:** (bc561d7) the chain as tables and selects: with c = 2h + l, c_next = h + q_l, where q_l is A or B or
A + 1 (A = s_e / 2, B = (1 + s_o) / 2, each a table of the state and the draw, by the matrices' thresholds)
and the families {q_l - 1, q_l, q_l + 1} come from a table of constants; the carry in picks l by its bit 0 and
h by its bits 2:1 (two levels of selects, no adder on the chain). Alone: 4 stages -565 ps (the stage's path is
its first block's tables, 0.45 ns, then 4 selects of about 0.1 ns each). So 8 stages of 2 blocks: +145 ps
alone; R11 is modulated edge 0 in the SQ mode instead of R7. The flow's figures of that form are in
flow/README.md and in the commit that runs it.
