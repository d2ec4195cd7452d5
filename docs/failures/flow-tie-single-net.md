# The logic's stock flow: one tie cell for all 506 flops' SETN made detailed routing slower

**Seen:** every flop is a DFFASRHQNx1 whose SETN is tied high; the floorplan step's repair_tie_fanout gives
each of the 506 flops its own TIEHIx1 (506 of the 5,015 cells, 506 of the 5,468 nets).

**Tried:** SKIP_REPAIR_TIE_FANOUT = 1, so synthesis's single TIEHI drives all 506 SETN pins (4,838
components and 4,960 nets in the detailed router instead of 5,348 and 5,468; the function is the same).
The detailed router's first iteration then left 839 violations (816 before) and took 11 min 42 s of CPU
against 9 min 10 s for the stock netlist in the same hour (1 thread each), with 13,291 um of wire against
12,455. Stopped after that iteration; not kept.

**Cause:** the one 506-pin net crosses every tile of the die, and the router handles a piece of it in
every tile; 506 two-pin nets of a cell's length beside their flops cost less.
