# DAC bench: no DC operating point at ff, -40 C with code 0

Seen: `make dac CORNER=ff` (benches/dac/run.sh ff): "Transient op failed, timestep too small ...
trouble with node iref", every node NaN; gmin and source stepping failed. tt and ss converged.

Isolated with operating-point-only decks at ff: it fails whenever the code inputs are all 0
(with en low or high) and converges with code 63 (en low or high). A nodeset on the bias nodes and
`.options rshunt=1e12` did not help. The circuit has a defined DC state in both cases (every unit
dumped into its diode); this is a convergence failure of the DC solve with the OSDI models, not a
floating node.

Fix (bench): the first (warm-up, unmeasured) period of the sequence now runs code 63, so the
operating point is solved with code 63. No change in the circuit. A deck that includes kc_dac
(the loop) may meet the same at ff if it starts with code 0: start it with a nonzero code, or power
up with `uic` as the divider note describes.

**Later (the issue "Analog margins").** With the cascoded kc_dac and its dump follower the same bench failed its
operating point at ff again, code 63 first or not ("Transient op failed, timestep too small ... node iref", make
wire2x's DAC runs at ff at both wire scales, build/wire2x/run/x1/ff/dac). `.options noopiter rshunt=1e9` (1 GOhm
from every node to ground: 0.7 nA at the supply, against the 0.8 uA LSB) lets it converge: the ff bench ran to
the end on a copy with them (5.3 CPU-minutes, q63n = -24.72 fC). benches/dac/gen_tb.sh writes them into
dac_tb.sp; the model fit's DAC decks and benches/dac/window.sh have their own operating-point handling.
