# kc_bias: a long mirror source put iref above the supply

Seen: sizing kc_bias's mirror sources for matching (operating point, kc_bias alone, tt, 2026-12-19, scratch
deck outside the tree, not kept; recorded in commit c9925d1): Nsr/Nso at 4 fins, l = 1280n put iref at 0.77 V (vdd 0.70 V) and gave only 8.7
to 9.5 uA at the outputs; 6 fins at l = 960n gave 0.65 V at ss (vdd 0.665 V). The mismatch bench showed a
ratio sigma of 0.2 % for the 4-fin device, which was the outputs leaving saturation, not matching.

Cause: a longer device at the same fin count needs more Vgs for 10 uA (strong inversion); iref is that Vgs.

Fix: fins and length grown together (the W/L per fin of 16 fins at l = 640n): 32 fins, l = 1280n, iref
0.40 / 0.42 / 0.38 V at tt / ss / ff, outputs within 0.4 % of 10 uA into 0.32-0.40 V pins.
