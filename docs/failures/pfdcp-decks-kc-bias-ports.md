# benches/pfdcp: decks instantiated kc_bias with its old port list

Bench: benches/pfdcp/*.sp (make pump), found 2026-12-19.

Seen: the decks wrote "Xb iref ibcp ibdac ibcmp vdd_cp 0 kc_bias", six nodes, while kc_bias has had
nine ports (hold, holdb and vmid added with the calibration path; docs/blocks.md), so make pump could
not run the pump DC bench that the issue "Analog margins" asks for over the control window.

Cause: the port change updated the model fit's decks (benches/model/fit.sh builds its instances from
the port list) but not these hand-written decks.

Fix: hold = 0, holdb = vdd_cp and a vmid node of its own on every kc_bias instance of benches/pfdcp
(the fit's bias_inst does the same). make pump CORNER=tt|ss|ff PUMP_BENCHES="dc gain" ran afterwards
(development runs recorded in commit 179c658, not kept).
