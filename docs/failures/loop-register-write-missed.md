# Loop bench: a 4 ps register-write pulse passed over by a 4.8 ps time step

**Seen.** The loop bench at ss with its largest time step raised from 4 ps to 4.8 ps (benches/loop/deck.sh,
development run with KC_TMAX=4.8p, 30 cycles) did not lock: the phase less the modulator's pattern ran from
36 ps to 514 ps in 30 cycles, the filter halves' mean fell steadily to 4.6 mV below V0, and the pump, DAC and
bias line drew about 410 uA from R3 on against 190 uA in every locked run (schematic, ngspice, a development
run of this issue's work, not kept, recorded in commit b8a55c0; the compare bench's deck at the same step failed the same way).

**Cause.** The bench writes the logic's registers at the start of every deck on cfg_clk; its pulses were
4 ps wide (high from 14 + 20 i to 18 + 20 i ps) and the data around them 14 ps wide. The B sources are only
seen at the simulator's time points, so a step longer than a pulse can pass over it: a write was lost, the
logic did not enter manual mode, and its sequencer started the band search with the hold switches on. The
extra 220 uA is the vmid divider's current at ss while hold is on (kc_bias: 156 uW), and the halves were being
pulled toward vmid (0.334 V at ss, below V0 = 0.359 V). At 4 ps and below the pulses were caught only because
the first time points of the run are short.

**Fix.** The writes are spaced 80 ps apart: cfg_clk is high for 20 ps (30 + 80 i to 50 + 80 i ps) and data,
address and cfg_we are held from 20 ps before its rise to 20 ps after its fall, so every level lasts at least
four largest steps; the last write ends at 310 ps, long before pll_en rises (300 ps before R0, about 2.1 ns).
Rerun at ss and 4.8 ps: locked, spe_mean 2.49 ps, drift -2.27 ps, the pump line back at 188 uA (the same
development run's second run, recorded in commit b8a55c0).
