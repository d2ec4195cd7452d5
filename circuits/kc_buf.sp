* kc_buf: output buffer, differential ring output to one full-swing CMOS clock
*
* Ports (order is the contract of docs/blocks.md; unchanged):
*   ip, in   the ring's differential outputs (kc_ring op/on), on gates only
*   out      full-swing CMOS clock, in phase with in (out = not ip); benches load it with 10 fF + wire
*   vdd, vss buffer supply (vdd_buf line) and ground
*
* Topology (symmetric merge; issue "Analog margins", review item on duty):
*   Two equal input inverters, ip -> xa and in -> xb. Two paths then drive out together, one from each half:
*     path A: xa -> inverter -> xc -> output inverter A (No1) -> out   (three inversions from ip)
*     path B: xb -> output inverter B (Nf1) -> out                     (two inversions from in)
*   Both give out = not ip = in, so the two output inverters (half the drive each) share out, and each edge of
*   out is the average of an edge of ip's half and the matching edge of in's half. A threshold offset of one
*   half's input inverter moves only half of the drive, and the ring's unequal rising and falling slopes act
*   on both halves in opposite senses, so the duty sits at 50% at every corner without trimming. Path A's
*   extra stage makes its output inverter switch about one stage delay after path B's: a short overlap in
*   which the two inverters fight; a delay common to both edges does not move the duty.
*   The former design (two input inverters, a weak cross-coupled pair between xa and xb, then xa -> chain ->
*   out with a dummy on xb) took out from xa alone: the input inverter on ip set the duty with twice the weight
*   of the one on in, its threshold acting on the ring's slow slopes (49.3% nominal at tt, sample sigma 0.28%
*   over 20 seeds). With the merge the pair is not needed: kept, it added its own 1-fin mismatch (sum of
*   squares 0.229 with it against 0.218 %/sigma without, at B's nmos 6 fins; benches/duty/README.md, The buffer).
*
* Sizes and reasons (all l=20n: this block is outside the loop, its flicker only adds to the output; its edges
* set the duty's sensitivity to each device's threshold, so every device is the kit's fastest flavour, slvt:
* at the same fins its stage delay and so its delay-times-threshold term are the smallest; against rvt at the
* same sizes the sum of squares of the duty sensitivities fell from 0.327 to 0.257 %/sigma):
*   Input inverters nmos 3 / pmos 4: 0.435 fF on each ring output at tt (0.386 ss, 0.512 ff; charge over a
*     full swing / vdd, benches/duty/README.md), 14% above the former rvt 3/4 (0.381 fF), inside the 20% that
*     the ring's design allows. Longer input devices (rvt 2/3 fins at l=40n or 56n, the same or up to 18% more
*     capacitance, 13 to 27% less threshold sigma) made the duty more sensitive (sum of squares 0.43 and 0.48
*     %/sigma): their slower edges cost more than their smaller offsets saved.
*   Path A inverter nmos 4 / pmos 5: a fan-out of about 1.3 from the input stage, as before.
*   Output inverters A nmos 6 / pmos 8 and B nmos 7 / pmos 8: half of the former 12/16 each, about 0.4 mA of
*     peak current together into 10.15 fF (~10 ps edges at 0.7 V, against the 104 ps half period at
*     4.8 GHz). B's nmos at 7 fins (6 gave 50.21% at tt): the one fin that centres the nominal duty (50.01%
*     tt, 49.93% ss, 50.05% ff; pmos 7 instead gave 49.72 to 50.10%).
*   Power at 4.8 GHz (the duty bench, 10 fF + wire load included): 0.0389 mW tt, 0.0344 ss, 0.046 ff
*     (former design 0.0364, 0.0324, 0.0419; its 0.031 mW at tt was at 4.1 GHz).
*
* Transistor count: 10.
*
.param cw={0.15f*wirescale*cspread}
.subckt kc_buf ip in out vdd vss
.param aj=1.19e-15
* input inverters
Ni1n xa ip vss vss nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ni1p xa ip vdd vdd pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ni2n xb in vss vss nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ni2p xb in vdd vdd pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* path A: xa -> xc -> out
Nc1n xc xa vss vss nmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nc1p xc xa vdd vdd pmos_slvt l=20n nfin=5 asej={5*aj} adej={5*aj}
No1n out xc vss vss nmos_slvt l=20n nfin=6 asej={6*aj} adej={6*aj}
No1p out xc vdd vdd pmos_slvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* path B: xb -> out
Nf1n out xb vss vss nmos_slvt l=20n nfin=7 asej={7*aj} adej={7*aj}
Nf1p out xb vdd vdd pmos_slvt l=20n nfin=8 asej={8*aj} adej={8*aj}
* wire loads of every local net
Cw_xa xa vss {cw}
Cw_xb xb vss {cw}
Cw_xc xc vss {cw}
.ends kc_buf
