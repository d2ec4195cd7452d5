# The low-spur check at ff: the slope with W = 4 VCO periods 3% below the plain PFD's (and an operating point)

**Seen (branch lscirc27, 2026-12-22, run here: `sh benches/pfdcp/run.sh C ls`, benches/pfdcp/ls.sh):** the charge
a period against pe = 0 .. 7.5 VCO periods at 4.1 GHz, ls = 1, en shaped as kc_div's. At tt and ss the slope is the
plain PFD's within 0.7% (ls_gain_ratio_w4 0.9929 / 1.0016, w2 0.9999 / 1.0020); at ff ls_gain_ratio_w4 = 0.9695
(w2 0.9882): the brief's 2% is missed at ff with W = 4 Tvco, the segmented quantizer's mode. First, at ff, the
deck with ls = 0 failed its operating point (gmin and source stepping; "singular matrix" at the PFD's keeper and
kc_cp's nodes, iref nan) while the two ls = 1 decks converged.

**Cause:** the check's ls = 1 charge less the plain PFD's at the same pe is the dn pulse's extra charge, -I_dn (W -
tr) if the dn current were the same whatever came before it: at ff it runs from -88.5 fC at pe = 0 to -93.3 fC at
pe = 1.83 ns (tt: -87.7 to -89.4 fC), so the dn leg's charge over its fixed W grows by 5% as the up pulse before it
lengthens. A copy of the deck with every phase held for three periods and the third measured (by hand in
build/lsrep/ff, the same day) gave the same charges to 0.1 fC: a static interaction of the pump's up and dn legs
(shared bias, or the up leg's settling: the plain PFD's own slope runs from 0.089 to 0.100 fC/ps over the same up
pulses at ff), not the sweep's memory and not the PFD (dn's width is set by en alone). Which of kc_cp's nodes carries
it was not separated. The operating point: the bench's deck had neither the pump bench's 1 GOhm shunts nor its
start for kc_bias's iref.

**Fix:** the operating point: `.nodeset v(iref)=0.4` and `rshunt=1e9` in the check's decks, as benches/pump/run.sh
carries (every corner rerun with them: tt and ss within 0.3 ps and 0.001 of the first runs). The slope at ff: not
fixed (kc_cp is not this branch's block). Over the locked loop's own span at ff (pe0 970 ps +- 2 VCO periods) the
local slope is within 1% of the line's (ls_centre_ratio_w4 0.990), and the background calibration sets the DAC's
gain against the pump's as it is; whether the 3% moves frac_spur_sq is for the model (kcsim's ls mode) to say.
