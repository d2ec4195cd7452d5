# The segmented quantizer's fractional spurs stay far above -50 dBc: the pump's up/down kink and the DAC's INL

**Seen (make spurs CORNER=tt at cc3a349, docs/spurs.md "Figures"):** over the 64-word set with cancellation on, the
segmented quantizer's worst fractional spur is a line of -37.78 dBc at 2.499 MHz (word 16.01) with the 3-sigma pump
and -51.57 dBc at 499.7 kHz (16.002) with the nominal one, against the MASH 1-1's -30.19 and -45.89 dBc at the same
places: about 7 dB better, where the tone-free property of the dissertation's Chapter 2 (Sections III and IV) would
leave no line at the word's beat at all. The rows frac_spur_sq (at most -50 dBc) and frac_spur_sq_stretch (-60 dBc)
are not met.

**Cause:** the quantizer's guarantee covers a memoryless distortion of its running sum by a power series up to
order h_t = 3 (and of its noise up to h_s = 5). Two distortions in this loop are of higher order:
- the PFD and pump with an up/down current mismatch: q(pe) = Icp pe + (I_up - I_dn)/2 |pe| + const, a kink at
  pe = 0, every even order; the running sum spans (-2, 2) VCO periods (about +-490 ps) against pe0 of a few ps, so pe
  crosses the kink at nearly every other edge;
- the DAC's code-to-charge errors (its measured INL and its sink/source difference), a distortion of E/2 of
  arbitrary order.
Development runs at 16.002 and 16.01 (docs/spurs.md, "Where the guarantee stops") take each out: with pe held on one
side of zero (a constant charge that moves pe0 to about +700 ps) the 3-sigma line falls from -38.9 to -54.3 dBc;
with a linear DAC as well no line stands at the word's beat (the largest lines -65 dBc and below, elsewhere).

**Fix:** not made here (a design question for the loop, not for the quantizer or its measurement): keep pe on one
side of the PFD's zero over the whole span of E (a constant offset of more than 2 VCO periods by a pump or DAC
offset current, or a delayed reference, at the cost of the pump's noise duty and the reference spur), and bring the
DAC's code-to-charge error down or to low order (its INL sets the nominal case). Until then the rows stay open
(signoff/pending) with the figure as measured.
