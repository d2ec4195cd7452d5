# The logic's stock flow: with divo at 1 GHz the slow corner missed by 0.16 ns on ripple adders

**Seen:** the first full flow with divo at 1000 ps at both corners (6caf997: the MASH's error given to the
requantizer as two flops, the requantizer's code one three-operand sum), global routing's timing at the
slow corner (WC libraries, the routed estimate): -157 ps into u_rq.d[5], -124 ps into y_q[1], -97 ps into
u_mash.acc2[15], and -194 ps at dout[4] (m). Synthesis alone had shown -98 ps on y_q with ideal clocks.

**Cause:** two. (1) The stock flow maps every '+' to a ripple chain: the platform's full adders
(ADDER_MAP_FILE), or, with that map off, yosys's own carry unit, which ABC turned into 16 majority gates in
a row (about 50 ps each at the slow corner, 0.8 ns for the MASH's 16 bits); a repair of gate sizes cannot
shorten a chain. (2) m = nint + y was added after the flops (y_q, wnint_y) behind the reset mux, on a
half-period path (launched on divo's fall, captured by the divider on its rise).

**Fix:** in two steps. (24538b5) kc_add, a Kogge-Stone adder written out (logic/kc_add.sv), for the
MASH's sums and the requantizer's (each three-operand sum a carry-save row and one kc_add), and m as one
register, m_q = NINT + y (the same value to the bit: kcsim's figures and series unchanged), so m leaves
through the mux alone. Its flow (6fb6c33) still missed by 0.33 ns: ABC had mapped the prefix network back
into chains of majority gates (its script in the flow takes no delay target: -D 700 and -D 1000 gave the
same netlist), and stage 2 still waited for stage 1's sum. (eee9caa) kc_add as instances of the kit's
AND2x2, AO21x1 and XOR2x1 in the flow (KC_ASAP7_CELLS, flow/config.mk), which ABC does not restructure,
and the MASH's stage 1 a step ahead (a1n = acc1 + x and its carry are flops), so each step is two
independent adds of flops. Synthesis alone: m_q +203 ps, a1n +302 ps at 1000 ps; the routed layout: slow
corner setup +0.02498 ns, its worst path m through the reset mux (flow/README.md, "Figures").
