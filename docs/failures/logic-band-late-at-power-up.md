# The ring started in band 0: the logic's band output was registered on divo

**Seen:** the first whole-loop runs (benches/loop, tt) put the divider's first modulated edge 340 ps later than
the open-loop preset run had (same ring, same divider, same control voltage), and the reference then met a
divider edge 360 ps late instead of 20 ps.

**Cause:** kc_logic loaded band and trim from their presets on each falling edge of divo. Before the divider's
first edge there is no falling edge, so from power-up the logic drove band 0 (the ring's lowest band), and the
ring ran slow until the first falling edge of divo; the preset run, whose band bits come from constant
sources, ran in the preset band from the start.

**Fix:** in this issue band and trim are static presets; kc_logic passes them straight through. The band search
and gain calibration of the next issue will drive these outputs from registers that reset to the presets.
