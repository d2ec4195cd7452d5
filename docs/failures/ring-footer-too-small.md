# kc_ring first cut: footer too small, ring heavily starved

Cause: the first sizing put a fixed rvt footer of 4 fins (l=40n) and two 2-fin rvt control footers under
a shared source rail that serves 48 nmos fins of ring inverters. At tt the rail vsr sat at 0.107 V, the
ring's low level at 0.10 V, and band 0 ran far below the target (no 18 rising edges in 16 ns at
vc = 0.35 V). The rvt control footers also conduct almost nothing below 0.3 V (7 nA a fin at 0.2 V), so
the lower half of the 0.2-0.5 V control range had no gain.

Fix: footers sized with the ring (fixed 16 fins, control 2 x 24 fins, for 2x the first ring) and the
control footers moved to a lower threshold (see ring-footer-flavour.md).
