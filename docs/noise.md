# Noise estimates of kiloclock-fracn

Every figure here is an **estimate**: ngspice has no periodic noise analysis and its devices are silent in
transient, so no noise figure of this project comes from a noisy simulation. The project's noise conventions
(the specification's mismatch and noise notes, "Noise: what ngspice can and cannot give") say how each
estimate is made; this page gives the method of each in full, its assumptions and its figures with the run
that made them. Schematic, pre-layout, the corners of the design conventions (Corners).

## The ring's phase noise (benches/model/ring_noise.sh)

`make ring-noise CORNER=tt` (by hand, in build/model/ring_noise/CORNER), or `benches/model/ring_noise.sh DIR`
from the model's fit bench (its run folder, the header and leaf netlist it uses). It prints the fit-file keys
ring_pn_dbc_hz_1mhz, ring_flicker_corner_hz, ring_f_noise_ghz, ring_isf_rms and ring_isf_dc; the details go to
figures.txt of its folder. The ring carries the oscillator bench's real loads (kc_buf with 10 fF, kc_div's
input stage, the wire loads on op/on: the oscillator bench's README, The loads), runs free at a fixed band and control voltage
(vca = vcb, ideal DC: the control path's noise is the pump's and the filter's, which the model adds), the lock
point near 4.1 GHz: band 7 at tt, 10 at ss, 4 at ff, 0.35 V (the ring of the issue "Analog margins"; the
previous ring's bands were 11, 14 and 4).

### Method: Hajimiri and Lee's linear time-variant model

A charge q injected into a node at phase phi of the cycle shifts the oscillator's phase for good by
dphi = Gamma(phi) q / qmax, Gamma the impulse sensitivity function (ISF), qmax = C_node V_swing. A noise
current of density i_n^2/df injected at that node gives, for the 1/f^2 part,

    L(df) = 10 log10( Gamma_rms^2 (i_n^2/df) / (2 qmax^2 (2 pi df)^2) )

and a flicker current (density K/f) gives a 1/f^3 part through the ISF's mean Gamma_dc; for a single
stationary source the corner is f_1/f (Gamma_dc / Gamma_rms)^2. The denominator 2 qmax^2 is the form the issue
states; Hajimiri and Lee's papers also appear with 4 qmax^2 (3 dB lower); we keep the larger figure.

In a ring the device noise is cyclostationary (a device conducts only for part of the cycle) and each device
sits between two nodes, so the bench works device by device:

1. **Bias points.** A free-running transient (7 ns, trap, 1 ps maximum step: about 240 points a cycle);
   after 16 periods, one cycle of every ring node (p1..p3, op, n1..n3, on and the stages' common nmos source
   rail vsr) is sampled at 16 phases, phase 0 at p1's rising crossing of vdd/2 (`kcmeas cycle`). The same
   run gives the period, p1's swing and the ring's supply power over 8 periods (`kcmeas charge`).
2. **Device noise at each bias point.** The ring is frozen: every ring node is forced by a voltage source to
   its value at that phase (so each device has exactly the terminal voltages of the transient, a
   quasi-static bias); `.options rshunt=1e10` gives the band switches' open foot nodes a DC path. `.noise` (the
   default sparse solver: KLU breaks .noise) at 1 kHz and 1 GHz, output the current into p1's forcing source
   (a current-controlled voltage source of 1 Ohm), then into vsr's, with ngspice's per-device contributions.
   Every node being held, each device's drain noise current flows into the sources of its own drain and
   source nodes only. White density = the 1 GHz value; flicker coefficient K = (S(1 kHz) - S(1 GHz)) x 1 kHz
   (the density is K/f: BSIM-CMG's flicker with the kit's default exponent 1, checked on one device: the
   density fell exactly tenfold a decade). An `.ac` at 1 GHz of p1's source with the other nodes held gives
   the node's capacitance C(phi); qmax = mean C x p1's swing.
   Devices counted: those with a drain or source on p1 (the main inverter's nmos and pmos, the latch's nmos
   and pmos), and the footers between vsr and ground or a band segment's node f<k> (Nfx, Nfa, Nfb and each
   segment's Nfx<k>, Nfa<k>, Nfb<k>), all taken from kc_ring's own lines in the netlist. A segment's node
   f<k> counts as a rail (no ISF): it reaches vss through the segment's switch (on: a few hundred Ohm), and
   an off segment carries no current. The frozen deck holds it at its transient value too.
3. **ISF from charge kicks, in one transient.** 30 kicks: 20 triangular current pulses of 2 ps into p1, at
   phases (j + 0.5)/20 of the cycle, 3 periods apart, then 10 into vsr; each of 1% of qmax (0.05 to 0.14 fC).
   The same deck with the pulses at zero current is the unkicked run (the same breakpoints, so the same step
   control around each pulse); both run side by side. `kcmeas isf` pairs the two runs' rising edges of p1 by
   index; d_k = t_unkicked(k) - t_kicked(k) (positive: the kicked ring is ahead). A kick's lasting shift dt is
   the change of d from the last edge before it to the last edge before the next kick (the shift has settled
   within one period: over the following edges d moved by 0.004 to 0.008 ps at most, against shifts of up to
   0.2 ps on p1 and 0.1 ps on vsr); its phase is taken from the kicked run's own last edge before it;
   Gamma = 2 pi dt / T x qmax / q. Gamma_rms and Gamma_dc by the trapezoid rule over the sorted phases.
4. **Combination** (`kcmeas ringpn`). Each device's noise current flows between its drain and source nodes,
   so its effective ISF is Gamma_d(phi) - Gamma_s(phi) (a rail has none; the ISF is interpolated linearly in
   phase). White: A = sum over devices of mult x mean over the cycle of Gamma_eff^2 x white(phi). Flicker moves
   slowly against the cycle, so its effective ISF is the cycle average of Gamma_eff x sqrt(K(phi)):
   B = sum of mult x (mean of Gamma_eff sqrt(K))^2. Then ring_pn_dbc_hz_1mhz = 10 log10(A / (2 qmax^2
   (2 pi 1 MHz)^2)), and ring_flicker_corner_hz = B / A, where the 1/f^3 part B/f / (2 qmax^2 (2 pi f)^2) meets
   the 1/f^2 part. qmax cancels from L (Gamma / qmax = 2 pi dt / (T q)); it sets only the tags ring_isf_rms,
   ring_isf_dc (p1's, normalised to p1's qmax; vsr's ISF is normalised to the same qmax).

### Assumptions (what is estimated, what is left out)

- **Symmetry, mult = 8.** The eight stage nodes act alike: n_k is p_k half a period later (the pseudo-
  differential ring is symmetric) and the four stages are equal, so each node's four devices give p1's
  devices' contribution; vsr's ISF then repeats every eighth of a period and each stage's nmos sees it at its
  own phase. Not exact: op and on carry the buffer's and divider's inputs (13 fins and wire more than an inner
  node), so their ISF per charge is a little smaller; taking p1 for all eight is slightly pessimistic. In
  the ring of the issue "Analog margins" stage 4's pmos (on op and on) is rvt, the other stages' lvt: p1's
  devices stand for stage 4's too, which is not checked on its own.
- **Left out:** the band capacitors' devices (gate on a ring node, drain and source both on the bit's plate:
  their channel noise flows from the plate to the plate), the plate drivers (their noise reaches the eight
  ring nodes alike through the shared plate, and the eight nodes' ISFs, spread over the cycle, cancel it to
  first order), the footer segments' switches (in triode, in series with their footers), the gate noise of the buffer's and divider's
  inputs, the supply (ideal) and the control inputs (ideal DC; the pump's and filter's noise go into the model
  separately), and any correlation between different devices (none: each device's noise is its own).
- **Linearity.** 1% of qmax per kick. Checked at tt (band 11, 0.35 V) with 2%: L(1 MHz) -86.456 against
  -86.462 dBc/Hz, Gamma_rms 0.2986 against 0.2982, Gamma_dc -0.1292 against -0.1288, corner 177 against
  176 kHz (`RN_QFRAC=0.02 bash benches/model/ring_noise.sh DIR 11 0.35`, a run folder of its own).
- **Numerical floor.** The two runs' edge times agree to about 0.003 ps where nothing changed, 1 to 3% of a
  kick's shift on p1: the ISF's small values near its zero crossings carry about 0.01 of error. With a 2 ps
  maximum step instead of 1 ps (tt, `RN_TMAX_PS=2`) the floor grew to 0.016 ps and L moved by +0.15 dB
  (Gamma_rms +1.6%); the 1 ps figures are converged to well under that.

### Figures

The ring of the issue "Analog margins" (circuits/kc_ring.sp: 107 transistors, bands of MOS capacitance and
footer current), from the model fit's runs of the noise bench (`KC_FIT_JOBS=2 bash benches/model/run.sh
CORNER`, build/model/CORNER/ring_noise/figures.txt, 2026-12-19; the fit's settings: kicks 2 periods apart,
a 2 ps maximum step, 5 kicks into vsr, benches/model/README.md, Choices; against the defaults these moved L
by 0.1 to 0.2 dB on the previous ring):

| corner (band, 0.35 V) | f (GHz) | ring power (uW) | qmax (fC) | Gamma_rms / Gamma_dc (p1) | Gamma (vsr) | L(1 MHz), 1/f^2 (dBc/Hz) | 1/f^3 corner (kHz) | FoM (dB) |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C (7) | 4.223 | 1222 | 44.6 | 0.331 / -0.205 | -0.323 | -93.9 | 261 | 165.5 |
| ss, 125 C (10) | 4.056 | 883 | 33.0 | 0.273 / -0.130 | -0.221 | -92.3 | 85 | 165.0 |
| ff, -40 C (4) | 3.997 | 1687 | 63.4 | 0.382 / -0.264 | -0.404 | -95.9 | 664 | 165.6 |

CPU of the noise bench inside the fit: 71.0, 61.4 and 74.6 s (tt, ss, ff; the fit's ring_noise.cpu, user +
system). The previous ring (75 transistors, `make ring-noise`, default settings): -86.5 / -83.6 / -89.3
dBc/Hz at 223 / 141 / 362 uW (tt / ss / ff), corners 176 / 80 / 332 kHz: the new ring is 7.4, 8.7 and 6.6 dB
quieter at 1 MHz for 5.5, 6.3 and 4.7 times the power, at the same figure of merit within 0.7 dB.

The shares of the 1/f^2 noise: the stage nodes' devices 62 to 79% (tt 68%, ss 79%, ff 62%), the footers
through vsr 21 to 38%. The footers give 90% (tt), 65% (ss) and 97% (ff) of the 1/f^3 part, the fixed rvt
footers (Nfx and the segments' Nfx<k>, gates at vdd) 84, 53 and 94% of it (from noise.csv and isf.csv of the
runs: each footer's (Gamma_vsr x mean sqrt(K))^2 against the total). The corner, 85 to 664 kHz, lies inside
the loop's 5 MHz bandwidth, where the loop suppresses the ring's noise; a longer fixed footer would lower it
(not tried).

Through the loop (the model, `kcsim --fit build/model/CORNER/fit.txt --fcw 16.4 --dac-mismatch 0.05 --cal on
--time-us 40 --noise`, as benches/model/run.sh runs it; its on.txt), integrated 10 kHz to 125 MHz:

| corner | jitter_ring_ps | jitter_modulator_off_ps | jitter_pump_ps | jitter_ps (cancellation on) | jitter_off_ps | cancel_gain_db |
|---|---|---|---|---|---|---|
| tt | 0.678 | 5.610 | 1.132 | 1.659 | 5.799 | 10.87 |
| ss | 0.865 | 4.804 | 1.260 | 1.867 | 5.086 | 8.71 |
| ff | 0.618 | 5.460 | 0.978 | 1.513 | 5.610 | 11.38 |

The ring's jitter is at most 0.87 ps, under a fifth of the modulator's without cancellation (the aim was half),
and the cancellation row (at least 6 dB) holds at every corner with 2.7 dB or more to spare; the previous ring
gave 2.6 of 3.0 ps at ss and 3.6 dB. The pump is now the largest part with cancellation on.

### Sanity checks

- **Figure of merit.** FoM = -L(df) + 20 log10(f0/df) - 10 log10(P / 1 mW), with L the 1/f^2 part at 1 MHz
  and P the ring's supply power alone: the table's last column, 165.0 to 165.6 dB (the previous ring's 164.3
  to 166.0). The design review guessed
  about 158 dB at 125 C (from a rough jitter estimate); the estimate here is about 6 dB better. Abidi's
  bound for rings of inverters ("Phase noise and jitter in CMOS ring oscillators", IEEE JSSC 2006),
  L >= 7.33 (kT / P) (f0 / df)^2, is a FoM of about 165 dB at 300 K: this ring sits at that bound, so the
  estimate is, if anything, optimistic (the parts left out above would raise the noise), not pessimistic.
- **Closed form.** Hajimiri, Limotyrakis and Lee's estimate for a ring whose edges are set by the devices'
  thermal noise ("Jitter and phase noise in ring oscillators", IEEE JSSC 1999),
  L = (8 / (3 eta)) (kT / P) (Vdd / Vchar) (f0 / df)^2 with eta = 0.75 and Vdd / Vchar about 1.5 (gamma
  2/3, about 0.3 V of overdrive), gives -94.9 dBc/Hz at tt, -92.6 at ss and -97.9 at ff for this ring's
  power and frequency: the ISF estimate is 1.1, 0.3 and 2.0 dB noisier (the previous ring: 1.1 to 1.7 dB).
