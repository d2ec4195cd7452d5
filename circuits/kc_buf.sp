* kc_buf: output buffer, differential ring output to one full-swing CMOS clock for a clock-tree root
*
* Ports (order is the contract of docs/blocks.md; en added by the issue "A clock an SoC can plug in"):
*   ip, in   the ring's differential outputs (kc_ring op/on), on gates only
*   en       the output enable: a full-swing logic level from the logic's pin oe (dout[60], through kc_analog's
*            oe), asynchronous to the ring. While en is low out stays low, without an edge; en's changes take
*            effect 1.6 to 2.6 ring periods later, only in out's low half, so out starts and stops with whole
*            pulses (the output gate, below). Every bench that needs a running output ties en to vdd and says so
*   out      full-swing CMOS clock, in phase with in (out = not ip). Designed for 50 fF (the input of a large
*            clock-tree root buffer and about 100 um of wire, the issue "A clock for a real clock tree", repair 1); every bench loads it with
*            50 fF plus one wire load; the duty bench also runs it at 100 fF as a margin
*   vdd, vss buffer supply (vdd_buf line) and ground
*
* Topology (symmetric merge, kept from the issue "Analog margins"; two tapered paths, one from each half):
*   Two equal input inverters, ip -> xa and in -> xb. Each half then tapers to its own output inverter, and
*   the two output inverters (half the drive each) share out:
*     path A: xa -> xa2 -> out                 (Ni1, Na2, Na3: three inversions from ip)
*     path B: xb -> xb2 -> xb3 -> out          (Ni2, Nb2, Nb3, Nb4: four inversions from in)
*   Both give out = not ip = in. Each edge of out is the average of an edge of ip's half and the matching edge of
*   in's half: a threshold offset of one input inverter moves only half of the drive, and the ring's unequal
*   rising and falling slopes act on the two halves in opposite senses, so the duty sits near 50% at every
*   corner and load without trimming. Path A needs an odd and path B an even number of stages; path B has one
*   stage more at a smaller fan-out, so that both output inverters switch together and fight little: their
*   inputs xa2 and xb3 cross vdd/2 within 4.4 ps at tt, 2.5 ps at ss and 6.4 ps at ff (50 fF). Path A leads on
*   xa2's rising edge (out falling) by 4.4 / 2.5 / 6.4 ps at tt / ss / ff and trails on its falling edge (out
*   rising) by 2.4 / -0.8 / 5.3 ps (the largest over 4 counted edges; 100 fF: 4.4 / 2.5 / 6.3 and 2.3 / -0.8
*   / 5.1 ps). Measured here, schematic: the duty bench's nominal deck (benches/duty/run.sh CORNER, 2026-12-22,
*   the buffer as of commit c45446c: band 9 / 13 / 6 at 0.3465 / 0.3520 / 0.3595 V, about 4.8 GHz) rerun
*   with v(xbuf.xa2) and v(xbuf.xb3) written, their vdd/2 crossings after 0.2 ns paired edge by edge (a
*   development script, not kept); the duty in the same runs 49.59 / 50.61, 49.37 / 50.50 and 49.76 / 50.75%
*   (mean -/+ 3 sigma, 20 seeds, 50 fF). With path B one stage shorter
*   instead (in -> xb -> out, a fan-out of 15 into its output inverter) the two halves switched apart: 13 to 14%
*   more power (0.227 / 0.200 / 0.288 against 0.200 / 0.175 / 0.256 mW, tt / ss / ff), a fall time of 13.4
*   against 7.5 ps at tt, and duty 50.3 to 50.8% at 50 fF and 50.9 to 51.3% at 100 fF (against 50.2 to 50.4
*   and 50.3 to 50.5%; the duty bench's nominal deck with this buffer swapped in, at the bench's operating
*   point, 3 periods dropped and 3 counted; development runs by a script outside the tree, not kept).
*   The former sizing (output inverters 6/8 and 7/8 fins, path A 4/5, path B none between input and output)
*   was sized for a 10 fF bench load: at 50 fF its ss duty was 48.5% (mean - 3 sigma 47.2%) and at 100 fF its
*   ss output swung only part of the supply (duty mean 41.2%, mean - 3 sigma 38.0%; the duty bench of this
*   issue on that buffer; docs/failures/buf-sized-for-bench-load.md).
*
* The output gate (the issue "A clock an SoC can plug in"; figures: the gate bench, benches/gate/run.sh, below):
*   Topology. The input inverters Ni1/Ni2 are unchanged (the ring's load). Each path's second stage becomes a
*   gate with the synchronised enable, so that both halves stop at the same level, out low:
*     path A: Na2 is NAND(xa, ga): ga = 0 holds xa2 high, Na3 holds out low;
*     path B: Nb2 is NOR(xb, gn), gn = not ga: gn = 1 holds xb2 low, xb3 high, Nb4 holds out low.
*   xa = not ip and xb = ip, so in out's low half xa is low (the NAND's output is high whatever ga is) and xb is
*   high (the NOR's output is low whatever gn is): ga and gn may change there and nowhere else, the classic clock
*   gate. The ring's own clock: ckl = not xa (high in out's low half) and ckh = not xb (its complement), from
*   two 2/2-fin inverters on xa and xb (one each, so the two halves see the same extra load). The synchroniser:
*   two flops (F1: d = en, q1; F2: d = q1, g), each a static transmission-gate master-slave pair clocked by
*   ckl/ckh, both taking their input on ckl's rise, the start of out's low half; g drives gn and ga through two
*   inverters, which settle within the low half (F2's clock-to-q and two inversions, about 30 to 45 ps of the
*   104 ps half period at 4.8 GHz). F1 resolves a metastable sample over one whole period before F2 takes it, so
*   that en reaches the gate only through two flops, at both edges. Latency: en's change reaches the gate at
*   the second or third start of a low half, 1.6 to 2.6 periods (measured, below).
*   Power-up: the flops' first state is made safe by a clear, clr = not (en or kk), on both flops (F1's and F2's
*   masters through their NANDs' clrb, their outputs through their NORs' clr). kk is the ring's clock-alive
*   detector: k is charged at the start of each of out's high halves through Nkc1/Nkc2 (ckl already low while
*   ckd, ckl five inversions late, is still low: the five 1-fin inverters' delay, a window taken from one clock
*   so that no skew between ckl and ckh can close it) and leaks to vss through Rk (4 Mohm x rspread, about
*   0.5 fF: a time constant near 1 ns, several periods at 3.2 GHz), then two inverters (kb, kk) that keep clr's
*   swing off k. While the ring stands still (at power-up, and in the bench's operating point before its kick) k
*   is low, so clr = not en: with en low both flops are held at 0 and out cannot move whatever state the
*   flops would have taken. Once the ring runs k is high and clr = 0: the clear never acts while the ring runs,
*   so a disable always goes through both flops (a clear that acted on every en fall would cut a high pulse at
*   any phase). The detector must not drop out while the ring runs: k between charges stays at 0.61 to 0.80 V at
*   ff at 3.2 GHz (vdd 0.735 V; the gate bench's ff 3.2 GHz sweep deck from its own start state, 5 ns with v(k)
*   written, a development run outside the tree, not kept), kk at 0.733 V or more and clr at 19 mV or less. The
*   window from ckh (four inversions of ckh against ckl, the first form) closed at ff, where ckh leads ckl by
*   about 15 ps: k then rose only by charge sharing, to 0.40 to 0.47 V, 30 mV above kb's threshold
*   (docs/failures/buf-gate-clear-detector.md). Sizes: NAND nmos (xa and ga devices)
*   16 + 16 fins in series and NOR pmos 14 + 14 (the former Na2's 12 and Nb2's 10 pull the other way): their
*   sizes re-centre the duty (below); the NAND's ga pmos and the NOR's gn nmos only hold their node while off (2
*   fins). Flops 2-fin forward devices and 1-fin keepers (a 4.8 GHz clock with 104 ps half periods; at 7.6 to
*   10.2 GHz, the band search's top, en is low and the clear and the flops hold 0). gn 3/4 and ga 4/5 fins
*   (fan-out about 4 into the NAND's and NOR's gate devices). No ideal element: the clear is made of devices
*   and one resistor (R x rspread, as kc_bias's).
*   Tried first: the gate's stacks at the former stages' drive (NAND nmos 24 + 24, NOR pmos 20 + 20): the duty
*   bench's nominal at tt rose 50.18 -> 51.68% (duty_low / high 51.05 / 52.31%; the larger xa load slows the
*   input inverter's fall); the duty bench's tt nominal deck with the stacks swapped (a development script
*   outside the tree, not kept): NAND / NOR 16 / 16 50.45, 12 / 20 50.41, 16 / 12 49.83, 20 / 12 50.26,
*   20 / 16 50.86, 16 / 14 50.15% (kept). A first clock-alive detector with pmos_sram charging devices and an
*   off nmos as its leak charged k to only 0.2 V in 1.5 ns and was kicked below 0 by clr's swing through the
*   NOR's gate (k on the NOR directly); it gave way to the slvt charging pair, Rk and the two inverters
*   (docs/failures/buf-gate-clear-detector.md).
*   Figures (schematic; the gate bench under the sign-off command, `signoff sim signoff/kiloclock.toml gate
*   --corner C` on the branch gate28 at b1f4f14, run here 2026-12-22; benches/gate/README.md, Results): 16 phases
*   of en's rise and of its fall a sweep, measured from the waveform (largest gap 6.26 to 6.34% of a period);
*   min_pulse_pct at 4.8 GHz (the shortest high or low pulse of out over the sweep) tt 49.79, ss 49.82, ff 49.47%
*   (the output's own duty: no pulse was cut); at 3.2 GHz 49.62 / 49.90 / 49.20%; edges while off 0 at every
*   corner (the sweeps after 4 periods of latency, the power-up from the kick with en low, every search run and
*   the band search's top, band 15 at 0.42 V: 7.60 / 5.64 / 10.18 GHz, with en low: out at most 0.54 mV); on
*   latency 1.58 to 2.61 periods, off latency (to the last edge) at most 2.05 periods; out stops low every time.
*   Buffer power at 4.8 GHz, gate on: 0.220 / 0.191 / 0.297 mW (tt / ss / ff; the duty bench's 0.208 / 0.177 /
*   0.286 mW before the gate, main's f335331 run here; 0.220 / 0.191 / 0.298 mW with it).
*   Duty (the duty bench, en tied on, 20 seeds, 50 fF; before = main's f335331, after = this buffer at
*   b1f4f14, run here 2026-12-22): duty_low / duty_high tt 49.57 / 50.76 -> 49.53 / 50.76%, ss 49.33 / 50.68 ->
*   49.16 / 50.55%, ff 49.76 / 50.96 -> 49.81 / 51.03%; the same band and control voltage at each corner (10 /
*   0.3505 V, 14 / 0.3298 V, 8 / 0.3341 V): the ring's load did not move.
*
* Sizes and reasons of the clock path (all l=20n slvt, the kit's fastest flavour: its edges set the duty's sensitivity to each
* device's threshold; against rvt at the same sizes the sum of squares of the duty sensitivities fell from 0.327
* to 0.257 %/sigma, issue "Analog margins"). Fins nmos / pmos; a fan-out is the next stage's fins over this one's:
*   Input inverters Ni1, Ni2 3 / 4: unchanged, because the ring's design allows 20% over the former rvt 3/4
*     (0.381 fF): 0.435 fF on each ring output at tt (0.386 ss, 0.512 ff; charge over a full swing / vdd, the
*     other input swinging the other way, 40 ps ramps, out at 50 fF; the same figures as with the 10 fF sizing,
*     the larger second stages add no measurable Miller charge), +14%. One fin more (4/4 or 3/5) would be +31%.
*   Path A: Na2 12 / 15 (27 fins, fan-out 3.9 from 7; since the output gate a NAND, nmos 16 + 16 in series),
*     Na3 46 / 56 (102 fins, fan-out 3.8), which drives half
*     of out's 50 fF (about 400 fins' worth of gate at the 0.062 fF a fin of the input stage's figure: 3.9).
*     Three stages for a path effort of 25 fF / 0.435 fF = 57 is the fan-out-of-4 taper.
*   Path B: Nb2 8 / 10 (18 fins, 2.6; since the output gate a NOR, pmos 14 + 14 in series), Nb3 20 / 26 (46, 2.6), Nb4 46 / 56 (102, 2.2), the same output inverter
*     as A's: four stages over the same effort, at about 2.5 a stage, so that B's delay matches A's (above).
*   Output inverters' pmos 56 (first tried 60: duty 50.29 / 50.19 / 50.43% at tt / ss / ff, 50 fF): four fins
*     fewer centre the nominal over the corners and both loads, 50.12 / 49.93 / 50.26% at 50 fF and
*     50.15 / 49.87 / 50.29% at 100 fF (same development runs). Tried: nmos 48 / pmos 60 (50.18 tt, 50.31 ff),
*     48 / 56 (50.00 / 49.78 / 50.13%, 49.95 / 49.61 / 50.14% at 100 fF), 46 / 52 (49.92 / 49.66 / 50.08%),
*     50 / 56 (49.88 / 49.64 / 50.02%): each spreads the corners further from 50% than 46 / 56.
*   Edges at out (20 to 80%, 50 fF, the same development runs): 7.7 / 7.4 ps at tt (rise / fall), 10.7 / 9.8 ps
*     at ss, 6.6 / 6.5 ps at ff, against the 104 ps half period at 4.8 GHz; rail to rail (overshooting each rail by at
*     most 7 mV over the counted periods) at 50 and 100 fF at every corner.
*   The duty bench with these sizes (schematic, 20 seeds, 4.8 GHz; benches/duty/README.md, Results at 50 and
*     100 fF): mean -/+ 3 sigma 49.59 / 50.61% (tt), 49.37 / 50.50% (ss), 49.76 / 50.75% (ff) at 50 fF, sigma
*     0.17 to 0.19%; 49.63 / 50.66, 49.29 / 50.44, 49.76 / 50.79% at 100 fF. The buffer's supply power (the
*     load's charge included) 0.197 / 0.173 / 0.252 mW at 50 fF, 0.313 / 0.279 / 0.372 mW at 100 fF (tt / ss /
*     ff), against the 0.8 mW budget line at ff; about 0.13 mW of ff's is the load's own C vdd^2 f.
*
* Transistor count: 89 (14 before the output gate: +2 each for the NAND and the NOR, 4 in the two clock
* inverters, 40 in the two flops, 4 in the gate drivers, 17 in the clock-alive detector and 6 in the clear; and
* one resistor, Rk).
*
.param cw={0.15f*wirescale*cspread}
.subckt kc_buf ip in en out vdd vss
.param aj=1.19e-15
* input inverters (unchanged: the ring's load)
Ni1n xa ip vss vss nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ni1p xa ip vdd vdd pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ni2n xb in vss vss nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ni2p xb in vdd vdd pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* path A: xa -> NAND(xa, ga) -> xa2 -> out; ga = 0 holds xa2 high (out low)
Na2n xa2 xa sa vss nmos_slvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Na2g sa ga vss vss nmos_slvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Na2p xa2 xa vdd vdd pmos_slvt l=20n nfin=15 asej={15*aj} adej={15*aj}
Na2h xa2 ga vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Na3n out xa2 vss vss nmos_slvt l=20n nfin=46 asej={46*aj} adej={46*aj}
Na3p out xa2 vdd vdd pmos_slvt l=20n nfin=56 asej={56*aj} adej={56*aj}
* path B: xb -> NOR(xb, gn) -> xb2 -> xb3 -> out; gn = 1 holds xb2 low (xb3 high, out low)
Nb2n xb2 xb vss vss nmos_slvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nb2h xb2 gn vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb2p xb2 xb sb vdd pmos_slvt l=20n nfin=14 asej={14*aj} adej={14*aj}
Nb2g sb gn vdd vdd pmos_slvt l=20n nfin=14 asej={14*aj} adej={14*aj}
Nb3n xb3 xb2 vss vss nmos_slvt l=20n nfin=20 asej={20*aj} adej={20*aj}
Nb3p xb3 xb2 vdd vdd pmos_slvt l=20n nfin=26 asej={26*aj} adej={26*aj}
Nb4n out xb3 vss vss nmos_slvt l=20n nfin=46 asej={46*aj} adej={46*aj}
Nb4p out xb3 vdd vdd pmos_slvt l=20n nfin=56 asej={56*aj} adej={56*aj}
* the ring's own clock: ckl = not xa (high while out is low), ckh = not xb (high while out is high)
Nkln ckl xa vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nklp ckl xa vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nkhn ckh xb vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nkhp ckh xb vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* synchroniser: two flops on ckl's rising edge (the start of out's low half), each cleared by clr
* F1: d = en, q = q1
N1t1n m1 ckh en vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1t1p m1 ckl en vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1a1n mb1 m1 s1x vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1a2n s1x clrb vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1a1p mb1 m1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1a2p mb1 clrb vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1fin mf1 mb1 vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N1fip mf1 mb1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N1t2n m1 ckl mf1 vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N1t2p m1 ckh mf1 vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N1t3n s1 ckl mb1 vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1t3p s1 ckh mb1 vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1o1p q1x s1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1o2p q1 clr q1x vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1o1n q1 s1 vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1o2n q1 clr vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N1gin sf1 q1 vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N1gip sf1 q1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N1t4n s1 ckh sf1 vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N1t4p s1 ckl sf1 vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* F2: d = q1, q = g
N2t1n m2 ckh q1 vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2t1p m2 ckl q1 vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2a1n mb2 m2 s2x vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2a2n s2x clrb vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2a1p mb2 m2 vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2a2p mb2 clrb vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2fin mf2 mb2 vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N2fip mf2 mb2 vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N2t2n m2 ckl mf2 vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N2t2p m2 ckh mf2 vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N2t3n s2 ckl mb2 vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2t3p s2 ckh mb2 vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2o1p gx s2 vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2o2p g clr gx vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2o1n g s2 vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2o2n g clr vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
N2gin sf2 g vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N2gip sf2 g vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N2t4n s2 ckh sf2 vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
N2t4p s2 ckl sf2 vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* the gate's drivers: gn = not g (the NOR), ga = g (the NAND)
Ngnn gn g vss vss nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ngnp gn g vdd vdd pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ngan ga gn vss vss nmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ngap ga gn vdd vdd pmos_slvt l=20n nfin=5 asej={5*aj} adej={5*aj}
* the clock-alive detector: k is charged once a period, through Nkc1 and Nkc2 while ckl is already low and ckd,
* ckl five inversions late, still low (the start of out's high half: about the five inverters' delay, from one
* clock, so that no skew between ckl and ckh can close the window), and leaks to vss through Rk, so it is low only
* while the ring stands still (at power-up, before the ring's first swings); kk = k through two inverters (no
* coupling from clr onto k)
Nkd1n cd1 ckl vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd1p cd1 ckl vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd2n cd2 cd1 vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd2p cd2 cd1 vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd3n cd3 cd2 vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd3p cd3 cd2 vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd4n cd4 cd3 vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd4p cd4 cd3 vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd5n ckd cd4 vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkd5p ckd cd4 vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nkc1 kx ckl vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nkc2 k ckd kx vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nkcap vss k vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Rk k vss {4000k*rspread}
Nki1n kb k vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nki1p kb k vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nki2n kk kb vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nki2p kk kb vdd vdd pmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
* clr = not (en or kk): the flops are cleared while en is low and the ring stands still
Ncl1p clx en vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ncl2p clr kk clx vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ncl1n clr en vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ncl2n clr kk vss vss nmos_slvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nclbn clrb clr vss vss nmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nclbp clrb clr vdd vdd pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* wire loads of every local net
Cw_xa xa vss {cw}
Cw_xb xb vss {cw}
Cw_xa2 xa2 vss {cw}
Cw_xb2 xb2 vss {cw}
Cw_xb3 xb3 vss {cw}
Cw_en en vss {cw}
Cw_ckl ckl vss {cw}
Cw_ckh ckh vss {cw}
Cw_m1 m1 vss {cw}
Cw_mb1 mb1 vss {cw}
Cw_mf1 mf1 vss {cw}
Cw_s1 s1 vss {cw}
Cw_sf1 sf1 vss {cw}
Cw_q1 q1 vss {cw}
Cw_m2 m2 vss {cw}
Cw_mb2 mb2 vss {cw}
Cw_mf2 mf2 vss {cw}
Cw_s2 s2 vss {cw}
Cw_sf2 sf2 vss {cw}
Cw_g g vss {cw}
Cw_gn gn vss {cw}
Cw_ga ga vss {cw}
Cw_cd1 cd1 vss {cw}
Cw_cd2 cd2 vss {cw}
Cw_cd3 cd3 vss {cw}
Cw_cd4 cd4 vss {cw}
Cw_ckd ckd vss {cw}
Cw_k k vss {cw}
Cw_kx kx vss {cw}
Cw_kb kb vss {cw}
Cw_kk kk vss {cw}
Cw_clr clr vss {cw}
Cw_clrb clrb vss {cw}
.ends kc_buf
