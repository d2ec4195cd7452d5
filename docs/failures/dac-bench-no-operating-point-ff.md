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
