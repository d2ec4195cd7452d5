# The ring latched stopped after a fast supply ramp

**Seen** (the issue "The ring can latch stopped after a fast supply ramp"; schematic, the power-up bench's deck,
benches/powerup: the whole kc_analog from 0 V with no kick, every supply, iref and the logic's reset-value
outputs ramped together, ref running; `make powerup-sweep`'s 450 runs, run here on 2026-12-23 on the circuits of
commit 3800798): after a ramp of 3 ns or less the ring can end stopped and stay so. At 0.1 ns it did on 10 of 45
draws (nominal devices at tt, and at ss and ff at 125 C nominal devices and 3 or 4 of 8 seeds); at 1 to 3 ns
nominal devices at ss and ff, 125 C; from 4 ns (4, 5, 10 and 20 ns run) never. In the stopped state each
stage's two outputs are equal and alternate from stage to stage (ss, 125 C, nominal, 3 ns: p1 = n1 = 0.633 V,
p2 = n2 = 0.304 V, p3 = n3 = 0.633 V, op = on = 0.304 V, vsr 0.254 V), and it held to the end of every such run.
No bench before saw it: the oscillator, duty, gate and loop benches start the ring from a kick (op = vdd, on =
0) or a snapshot.

**Cause:** taken alone, the two halves of kc_ring (p1..p4 and n1..n4, with stage 1's inputs crossed) form one
loop of eight inverters, and an even loop has two stable DC states, the alternating levels seen. The stage
latches, which hold the halves in antiphase while the ring runs, see equal inputs in that state and cannot pull
them apart (31 fins against the main inverters' 94 / 85). What decides is the ramp: a fast one carries every node
up together and the two halves stay equal, so only mismatch and the unequal loads of op and on (kc_buf, kc_div)
separate them; a slower one gives the differential mode time to grow while the supply rises. Nominal devices
at 125 C, the slowest devices with the least asymmetry, are the last to start. The ramp's effect is measured; the
mechanism is read from the stopped state's node voltages and was not checked by a run of its own. Nothing in the
IP restarts the ring: the issue reports that the pump's charge on filter half a, a band search's steps and band
15 with vca at vdd left it stopped; those runs were not repeated here (here the filter halves stood at 0.001 V 5
ns after the ramp, and the ring stayed stopped to the end of every run).

**Fix:** the documents, not the circuit (the issue asks for no change to it): the integration guide ("Supplies
and decoupling" and step 1 of "The enable sequence") and the datasheet require each analog supply, vdd_ring
above all, to rise in no less than 4 ns, the shortest ramp of the sweep that started the ring at every corner and
seed; the bench powerup and its row powerup_start hold that ramp in the sign-off, and keep the 0.1 ns ramp as a
listed miss. Not built: a start-up aid in the ring (a one-shot kick that pulls one half at power-up, or stage
latches strong enough to leave the equal state), which would let any ramp start it; signoff/pending
powerup-fast-ramp.
