# The model fit's PFD decks at ff: no operating point after kc_pfd's ls gates

**Seen (2026-12-22, run here: `signoff sim signoff/kiloclock.toml model --corner ff` on a clean copy of main with
the branches of the issue "A low-spur configuration"):** the fit stopped in its pfd bench: pfd_1, pfd_2, pfd_3 (the
filter halves at 0.315, 0.35, 0.385 V) failed their operating point ("singular matrix: check node n.xc.nndm#di",
gmin and source stepping failed, "trouble with node iref"), so the model bench gave no value at ff; the spurs and
loop benches, which run the same decks, would have stopped there too. At tt the same bench ran (the helpers' runs).
The circuits helper had met the same failure at ff in its own check deck (docs/failures/ls-slope-ff-dn-charge.md) and
fixed it there with shunts.

**Cause (as read, not separated):** kc_pfd's new NOR drivers (ports en and ls, tied low in these decks) change the
start the operating point search sees at the pump's switches; at ff, -40 C, kc_cp and kc_bias then have nodes the
solver cannot pin (the DAC's and the comparator's decks of the fit met the same at ff before and carry 1 GOhm
shunts for it: benches/model/fit.sh, shunt).

**Fix:** the pfd decks take the same `rshunt=1e9` (benches/model/fit.sh). pfd_1 at ff by hand with it: converged and
ran (14.8 s); without it: the same failure. 0.35 nA at 0.35 V against the pump's 100 uA.
