# kc_ring: tuning range and linearity set by the footer threshold flavour

Cause: with a large fixed footer (24 fins) and 8-fin slvt control footers the trim was only 7.5% over
0.2-0.5 V (10.23 to 10.99 GHz in band 15, tt): the fixed device took nearly all of the current. With
the fixed footer cut to 8 fins and slvt control footers the trim grew to 1.34x, but two thirds of it sat
below 0.35 V (7.53 / 9.16 / 10.08 GHz at 0.2 / 0.35 / 0.5 V), because slvt footers are already well on
at 0.2 V (0.7 uA a fin) and the rail vsr then drops toward vss so more footer current buys little.

Fix: lvt control footers (0.09 uA a fin at 0.2 V, 4 uA at 0.35 V, 16.5 uA at 0.5 V) with 14 fins
(first ring) : 5.71 / 6.82 / 7.72 GHz, +19% then +13%: a more even Kvco across the range, at the
upper edge of the light-starving trim (+/-15%).
Measured with an exploratory parametrised copy in build/run/ring/x at tt, 8 ns transients.
