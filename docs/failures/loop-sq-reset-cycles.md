# Loop bench in the segmented quantizer's mode: a reset cycle of 12 VCO periods

**Seen.** The first run of the bench loop_sq at tt (benches/loop/run.sh --modulator sq, schematic, ngspice,
2026-12-21, a development run not kept) stopped after the fit and the preset: "the twin run's divider
intervals are not nint VCO periods (R0..R6 ...)". The open-loop twin's divider edges R0..R6 came 16, 16, 12,
16, 16, 16 VCO periods apart: the interval from R2 to R3 was 12. kcsim in step mode on the same fit with
--modulator sq showed the same start (E = -4.4 VCO periods after R2), so it was the Verilated logic's m and
not the divider.

**Cause.** The logic: the first form of the quantizer (4 pipeline stages) took m = NINT + y with the NINT
its pipeline carried along with the sample, and that word was 0 until the first valid sample when divo had
not run before the enable (as in this deck, whose preset runs hold the logic in reset): m left NINT at the
third divider edge after pll_en, the MASH's first modulated edge. The deck also assumed R7 as the first
modulated edge (four stages); the logic's later form has eight stages, R0..R10 at m = NINT and R11 as
modulated edge 0 (logic/kc_segq.sv, header).

**Fix.** In the logic (its branch's commit "The segmented quantizer in 8 pipeline stages of 2 blocks"): the
quantizer's NINT is the input word's until its first valid output, so m = NINT there. In the deck: the
segmented quantizer's reset cycles are R0..R10 (the reference meets each at zero phase error, the 20 ps step
stands at R11), and the bench now checks in the run's own m series that every reset cycle carries m = nint
(a start shorter than the deck assumes fails by name). The twin's check of its intervals, which caught this,
stays.
