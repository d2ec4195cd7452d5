* kc_div: multi-modulus divider 10..22 (8..31 by construction, 10..22 tested), TSPC front end,
* retimed output and DAC pulse of 2 or 4 VCO periods
*
* PORTS (order exact, docs/blocks.md)
*   ckp ckn   VCO clock from kc_ring (op/on), near rail to rail or a ~0.7 V pp sine; ckp is the
*             counting and retiming clock, ckn only sees an equal dummy input so the ring is loaded
*             symmetrically.
*   m0..m4    divide value N for the next output cycle, binary, m0 LSB (m4 = 16, m3 = 8). Used:
*             10..22, the segmented quantizer's m = NINT + y (y in -2..3, NINT 12..19); the MASH 1-1
*             uses 11..21.
*   w4        the DAC pulse's length, a quasi-static configuration level from the logic (dout[58], the
*             CTRL field sq): 0, en high for 2 VCO periods; 1, en = divo, 4 VCO periods. Added for the
*             segmented quantizer, whose running sum E spans (-2, +2) VCO periods against the MASH's
*             (-1, +1): the DAC keeps its 6 bits and its currents, and a pulse twice as long doubles its
*             full scale (the issue "The segmented tone-free quantizer as a second modulator mode").
*   divo      divider output: rises on a ckp edge (retimed), high for exactly 4 VCO periods.
*   en        DAC pulse: rises with divo (same ckp edge), high for exactly 2 VCO periods (w4 = 0) or
*             4 (w4 = 1, the same pulse as divo).
*   vdd vss   supply (vdd_div budget line), ground.
*
* TOPOLOGY
*   Input: ckp -> two inverters (3 fins, then 8 fins) -> ck, the one internal clock net.
*   ckn -> one 3-fin inverter into a dangling local net (same input load as ckp, no other use).
*
*   Counter: a Vaucher-style chain of four 2/3 cells, cell 1 fastest, every flip-flop a
*   9-transistor positive-edge TSPC (true single-phase clock) flip-flop whose first stage holds
*   the cell's logic. Each cell i (clock Ci: C1 = ck, C2 = o1, C3 = o2, C4 = o3) holds
*     Q1 <= NOR(Q1, Q2)            output oi = Q1 (clock of the next cell)
*     Q2 <= Q1 . p_i . modin_i     swallow: one extra input period this output period
*     M_i <= Q1 . modin_i          modout_i, high for exactly one Ci period per chain cycle
*   with p1..p4 = m0..m3, modin_4 = 1, modin_3 = M4, modin_2 = M3, modin_1 = M2. Cell 2 keeps
*   no plain M2: its third flip-flop stores S1 = Q1 . M3 . m0 directly (the only use of M2 is
*   cell 1's swallow term), and cell 1 needs no mod output. Period of the chain:
*     m4 = 1: N = 16 + 8 m3 + 4 m2 + 2 m1 + m0          (16..31)
*     m4 = 0: N =  8 + 4 m2 + 2 m1 + m0  (m3 = 1 by the binary code)   (8..15)
*   Range extension: cell 4's Q1 input is NOR(Q1,Q2) OR NOT m4. With m4 = 0 cell 4 is held with
*   Q1 = 1, so M4 = 1 at every cell-4 clock and cell 3 acts as the last cell. On a switch to m4 = 1
*   cell 4 starts from exactly the state of its own sampling tick (Q1 = 1), so the first long
*   cycle is already right; on the switch back M4 stays high. No gate sits in the mod path.
*
*   Output: M3 (high for one C3 period, 4..7 VCO periods, once per chain cycle) is retimed by a
*   four-stage TSPC shift register on ck: r1 stores a1 = M3 . NOT a4, r2..r4 give a2..a4 = a1
*   delayed 1..3 ck edges. The NOT a4 term cuts a1 to exactly 4 periods whatever the length of M3.
*     divo = a1                         4 VCO periods, rises one ck edge after M3
*     en   = a1 . (NOT a3 + w4) = AOI21: NOT(NOT a1 + a3 . NOT w4)
*            w4 = 0: 2 VCO periods, w4 = 1: 4 VCO periods (= divo), same rising ck edge
*   Both rising edges come from the r1 flip-flop through one gate, so divo and en rise together,
*   at a fixed delay after a ckp edge for every modulus, and no other flip-flop switches in that
*   path on that edge (docs/failures/div-divo-skew-after-n11.md: an earlier NOR(NOT a1, a5)
*   made divo 8 ps late after each N = 11). en's fall comes from a3's flip-flop (w4 = 0) or, with
*   w4 = 1, from r1's, the flip-flop of divo's fall, again through one gate: with w4 = 1 en is
*   divo's pulse, 4 periods exact by counting, with no other gate or flip-flop in either edge's
*   path. The AOI21 keeps today's NOR stack for w4 = 0 (r1's output at the rail, a3 at en) and
*   only adds devices in parallel or below: w4 = 0 leaves the 2-period pulse and its edges as
*   they were but for the added devices' drain capacitance. The shift register alternates polarity (each TSPC
*   stage stores the complement of its input node), which saves inverters.
*
* TIMING CONTRACT (docs/conventions.md) AND WHEN m IS READ
*   The chain reads m itself (no extra register): the divide value of the interval from divo
*   edge k to k+1 is the m that the chain samples at these ck edges, counted from the ck edge
*   on which divo rises (edge k, index 0): m3 and m4 at -5 (cell-4 tick, through three cell
*   outputs), m2 at -1 (cell-3 tick), m0 at +1 (cell-2 tick, into S1), m1 at +1 (cell-2 tick).
*   m is therefore read within [E_k - 5 T, E_k + 1 T] plus the chain's clock-to-output delays,
*   which lies inside the window where the logic holds m stable: from E_(k-1) + 4 T + 300 ps
*   (the latest change after divo's fall) to E_k + 4 T (divo's next fall). So the value present
*   at divo's rising edge k sets the interval k -> k+1, as the contract asks. Tightest side: m3/m4
*   read at E_k - 5 T, i.e. N - 9 periods (+ three clock-to-output delays) after the latest m
*   change following an interval of N: for N = 11, 2 T, at 4.8 GHz ~420 ps + ~60 ps against
*   300 ps; for N = 10, 1 T. The segmented quantizer gives N = 10 only at words below 13 (NINT =
*   12, y = -2), i.e. at most 3.25 GHz, T >= 307 ps: ~310 ps + ~60 ps against 300 ps, and there
*   the values 10..15 all hold m4 = 0, m3 = 1, so m3/m4 change after an N = 10 only at a word
*   change to NINT = 13 (10 -> 16). The bench proves both ends (earliest change right after divo
*   falls, latest 300 ps later), for N = 10 with 10 -> 16 at 3.2 GHz.
*
* INITIAL STATE
*   None needed: every state of a 2/3 cell (Q1,Q2) reaches the counting loop within three of its
*   clocks, the M flip-flops and the shift register are refilled from them, so the divider starts
*   clean from power-up within two output cycles (benches/div checks from the third divo edge on;
*   the first two cycles after power-up are not checked). No .ic is needed (nothing for the loop bench
*   to copy). The TSPC nodes have no DC path while the clock is static, so a deck cannot solve a
*   DC operating point with this block: power it up (supply ramp, .tran ... uic) as benches/div
*   does (docs/failures/div-no-dc-operating-point.md).
*
* SIZES
*   All devices rvt, l = 20n (minimum): this is a digital block on the speed path, the ring and
*   the mirrors take the long devices; rvt rather than lvt keeps the TSPC dynamic nodes' leakage
*   low at 125 C (cell 4's flip-flops hold for up to ~1 ns) and the fast-corner power down.
*   Flip-flop devices 2 fins (pmos and nmos about equal strength per fin in this kit): the
*   smallest width that drives the next stage and ~0.15 fF of wire at 5.5 GHz at ss.
*   ck buffer 3 then 8 fins: ck carries 24 gates of 2 fins (cell 1 and the shift register).
*   Cell-output inverters o1, o2 4 fins (each clocks 3 flip-flops, 12 gates, plus the next
*   cell's logic inputs), o3 3 fins (cell 4 runs at 1/8 rate), others 2 fins.
*   divo inverter 3 fins; en AOI21: series pmos 4 fins (r1's output, a3) as the NOR before it,
*   w4b's pmos 2 fins (in parallel with a3's, only holds en high with w4 = 1: the smallest),
*   r1's nmos 2 fins, a3's and w4b's series nmos 4 fins each (the pair pulls down about as one
*   2-fin device, as the NOR's a3 nmos did, so en's fall with w4 = 0 keeps its speed; w4b's at the
*   rail, a static gate, so that a3 switches a grounded stack): edges of ~10 ps into a few fF.
*   w4's inverter 2 fins (static). Figures: below.
*   No capacitors other than the wire loads {cw} on every local net.
*
* FIGURES (benches/div, schematic, 2026-12-21, runs by hand outside the tree; "before" is the block before
* w4, with its NOR: at tt a run of the same sequence, at ss and ff the figures docs/wire2x-figures.md holds): tt the whole suite (KC_DIV_FMAX=0: the stepped fmax searches not run),
* errors 0 in all nine sequences, nmin 10, nmax 22; ss and ff the MASH sequence at 4.8 GHz at the late end
* (w4 = 0), 10..15 at 3.2 GHz at the late end and 17..22 at 4.8 GHz at the early end (w4 = 1), errors 0.
*   w4 = 0, MASH sequence, late end (tt 4.1 GHz, ss and ff 4.8 GHz), before -> now: en high
*     tt 1.99922 -> 1.99684, ss 2.00060 -> 1.99622, ff 1.99932 -> 1.99759 VCO periods (0.4 to 0.9 ps
*     shorter: the added devices' drain capacitance on en slows its rise), en's rise after divo's 3.15 ->
*     3.65, 4.91 -> 5.62, 1.95 -> 2.30 ps; divo high 4.02203 -> 4.02207, 4.04599 -> 4.04605, 4.01460 ->
*     4.01464 periods; supply power 23.75 -> 23.77 (tt), 25.45 -> 25.47 (ss), 31.69 -> 31.72 uW (ff).
*   w4 = 1, en high against divo's high time (VCO periods) and its rise after divo's: tt 4.023 / 4.017,
*     2.8 ps (3.2 GHz), 4.035 / 4.026, 2.8 ps (4.8 GHz); ss 4.040 / 4.031, 4.1 ps (3.2 GHz), 4.060 /
*     4.047, 4.0 ps (4.8 GHz); ff 4.014 / 4.010, 1.9 ps (3.2 GHz).
* TRANSISTOR COUNT: 201 (input buffers 6, cell 1: 24, cell 2: 41, cell 3: 39, cell 4: 39,
* shift register 38, a3/a4b inverters 4, divo inverter 2, w4 inverter 2, en AOI21 6).

.param aj=1.19e-15
.param cw={0.15f*wirescale*cspread}

.subckt kc_div ckp ckn m0 m1 m2 m3 m4 w4 divo en vdd vss

*---------------- input buffers ----------------
Nib1p ckpb ckp vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nib1n ckpb ckp vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nib2p ck ckpb vdd vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nib2n ck ckpb vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nibdp cknb ckn vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nibdn cknb ckn vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Cw_ckpb ckpb vss {cw}
Cw_ck ck vss {cw}
Cw_cknb cknb vss {cw}

*================ cell 1 (clock ck) ================
* c1a: Q1 <= NOR(Q1,Q2); stage 1 X = NAND(Q1b,Q2b)
Nc1a1 c1a_pu c1a_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a2 c1a_pu c1b_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a3 c1a_x ck c1a_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a4 c1a_x c1a_qb c1a_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a5 c1a_pd c1b_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a6 c1a_y ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a7 c1a_y c1a_x c1a_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a8 c1a_s2 ck vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a9 c1a_qb c1a_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a10 c1a_qb ck c1a_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1a11 c1a_s3 c1a_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* o1 = Q1 of cell 1 (clock of cell 2)
Nc1ip o1 c1a_qb vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nc1in o1 c1a_qb vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* c1b: Q2 <= Q1.S1; stage 1 X = NAND(o1,s1)
Nc1b1 c1b_pu o1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b2 c1b_pu s1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b3 c1b_x ck c1b_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b4 c1b_x o1 c1b_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b5 c1b_pd s1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b6 c1b_y ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b7 c1b_y c1b_x c1b_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b8 c1b_s2 ck vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b9 c1b_qb c1b_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b10 c1b_qb ck c1b_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc1b11 c1b_s3 c1b_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Cw_c1a_pu c1a_pu vss {cw}
Cw_c1a_x c1a_x vss {cw}
Cw_c1a_pd c1a_pd vss {cw}
Cw_c1a_y c1a_y vss {cw}
Cw_c1a_s2 c1a_s2 vss {cw}
Cw_c1a_qb c1a_qb vss {cw}
Cw_c1a_s3 c1a_s3 vss {cw}
Cw_o1 o1 vss {cw}
Cw_c1b_pu c1b_pu vss {cw}
Cw_c1b_x c1b_x vss {cw}
Cw_c1b_pd c1b_pd vss {cw}
Cw_c1b_y c1b_y vss {cw}
Cw_c1b_s2 c1b_s2 vss {cw}
Cw_c1b_qb c1b_qb vss {cw}
Cw_c1b_s3 c1b_s3 vss {cw}

*================ cell 2 (clock o1) ================
* c2a: Q1 <= NOR(Q1,Q2)
Nc2a1 c2a_pu c2a_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a2 c2a_pu c2b_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a3 c2a_x o1 c2a_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a4 c2a_x c2a_qb c2a_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a5 c2a_pd c2b_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a6 c2a_y o1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a7 c2a_y c2a_x c2a_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a8 c2a_s2 o1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a9 c2a_qb c2a_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a10 c2a_qb o1 c2a_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2a11 c2a_s3 c2a_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2ip o2 c2a_qb vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nc2in o2 c2a_qb vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
* c2b: Q2 <= Q1.m1.M3; stage 1 X = NAND3(o2,m1,m3q)
Nc2b1 c2b_pu o2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b2 c2b_pu m1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b3 c2b_pu m3q vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b4 c2b_x o1 c2b_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b5 c2b_x o2 c2b_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b6 c2b_pd m1 c2b_pe vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b7 c2b_pe m3q vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b8 c2b_y o1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b9 c2b_y c2b_x c2b_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b10 c2b_s2 o1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b11 c2b_qb c2b_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b12 c2b_qb o1 c2b_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2b13 c2b_s3 c2b_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* c2s: S1 <= Q1.M3.m0 (cell 1's swallow term); stage 1 X = NAND3(o2,m3q,m0)
Nc2s1 c2s_pu o2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s2 c2s_pu m3q vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s3 c2s_pu m0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s4 c2s_x o1 c2s_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s5 c2s_x o2 c2s_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s6 c2s_pd m3q c2s_pe vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s7 c2s_pe m0 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s8 c2s_y o1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s9 c2s_y c2s_x c2s_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s10 c2s_s2 o1 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s11 c2s_qb c2s_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s12 c2s_qb o1 c2s_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2s13 c2s_s3 c2s_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2sip s1 c2s_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc2sin s1 c2s_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Cw_c2a_pu c2a_pu vss {cw}
Cw_c2a_x c2a_x vss {cw}
Cw_c2a_pd c2a_pd vss {cw}
Cw_c2a_y c2a_y vss {cw}
Cw_c2a_s2 c2a_s2 vss {cw}
Cw_c2a_qb c2a_qb vss {cw}
Cw_c2a_s3 c2a_s3 vss {cw}
Cw_o2 o2 vss {cw}
Cw_c2b_pu c2b_pu vss {cw}
Cw_c2b_x c2b_x vss {cw}
Cw_c2b_pd c2b_pd vss {cw}
Cw_c2b_pe c2b_pe vss {cw}
Cw_c2b_y c2b_y vss {cw}
Cw_c2b_s2 c2b_s2 vss {cw}
Cw_c2b_qb c2b_qb vss {cw}
Cw_c2b_s3 c2b_s3 vss {cw}
Cw_c2s_pu c2s_pu vss {cw}
Cw_c2s_x c2s_x vss {cw}
Cw_c2s_pd c2s_pd vss {cw}
Cw_c2s_pe c2s_pe vss {cw}
Cw_c2s_y c2s_y vss {cw}
Cw_c2s_s2 c2s_s2 vss {cw}
Cw_c2s_qb c2s_qb vss {cw}
Cw_c2s_s3 c2s_s3 vss {cw}
Cw_s1 s1 vss {cw}

*================ cell 3 (clock o2) ================
* c3a: Q1 <= NOR(Q1,Q2)
Nc3a1 c3a_pu c3a_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a2 c3a_pu c3b_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a3 c3a_x o2 c3a_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a4 c3a_x c3a_qb c3a_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a5 c3a_pd c3b_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a6 c3a_y o2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a7 c3a_y c3a_x c3a_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a8 c3a_s2 o2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a9 c3a_qb c3a_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a10 c3a_qb o2 c3a_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3a11 c3a_s3 c3a_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3ip o3 c3a_qb vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Nc3in o3 c3a_qb vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
* c3b: Q2 <= Q1.m2.M4; stage 1 X = NAND3(o3,m2,m4q)
Nc3b1 c3b_pu o3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b2 c3b_pu m2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b3 c3b_pu m4q vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b4 c3b_x o2 c3b_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b5 c3b_x o3 c3b_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b6 c3b_pd m2 c3b_pe vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b7 c3b_pe m4q vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b8 c3b_y o2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b9 c3b_y c3b_x c3b_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b10 c3b_s2 o2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b11 c3b_qb c3b_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b12 c3b_qb o2 c3b_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3b13 c3b_s3 c3b_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* c3m: M3 <= Q1.M4; stage 1 X = NAND(o3,m4q)
Nc3m1 c3m_pu o3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m2 c3m_pu m4q vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m3 c3m_x o2 c3m_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m4 c3m_x o3 c3m_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m5 c3m_pd m4q vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m6 c3m_y o2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m7 c3m_y c3m_x c3m_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m8 c3m_s2 o2 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m9 c3m_qb c3m_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m10 c3m_qb o2 c3m_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3m11 c3m_s3 c3m_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3mip m3q c3m_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc3min m3q c3m_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Cw_c3a_pu c3a_pu vss {cw}
Cw_c3a_x c3a_x vss {cw}
Cw_c3a_pd c3a_pd vss {cw}
Cw_c3a_y c3a_y vss {cw}
Cw_c3a_s2 c3a_s2 vss {cw}
Cw_c3a_qb c3a_qb vss {cw}
Cw_c3a_s3 c3a_s3 vss {cw}
Cw_o3 o3 vss {cw}
Cw_c3b_pu c3b_pu vss {cw}
Cw_c3b_x c3b_x vss {cw}
Cw_c3b_pd c3b_pd vss {cw}
Cw_c3b_pe c3b_pe vss {cw}
Cw_c3b_y c3b_y vss {cw}
Cw_c3b_s2 c3b_s2 vss {cw}
Cw_c3b_qb c3b_qb vss {cw}
Cw_c3b_s3 c3b_s3 vss {cw}
Cw_c3m_pu c3m_pu vss {cw}
Cw_c3m_x c3m_x vss {cw}
Cw_c3m_pd c3m_pd vss {cw}
Cw_c3m_y c3m_y vss {cw}
Cw_c3m_s2 c3m_s2 vss {cw}
Cw_c3m_qb c3m_qb vss {cw}
Cw_c3m_s3 c3m_s3 vss {cw}
Cw_m3q m3q vss {cw}

*================ cell 4 (clock o3) ================
* m4b = NOT m4
Nm4ip m4b m4 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nm4in m4b m4 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* c4a: Q1 <= NOR(Q1,Q2) + NOT m4; stage 1 X = NOT(Q1b.Q2b + m4b)
Nc4a1 c4a_pu c4a_qb c4a_pm vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a2 c4a_pu c4b_qb c4a_pm vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a3 c4a_pm m4b vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a4 c4a_x o3 c4a_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a5 c4a_x c4a_qb c4a_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a6 c4a_pd c4b_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a7 c4a_x m4b vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a8 c4a_y o3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a9 c4a_y c4a_x c4a_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a10 c4a_s2 o3 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a11 c4a_qb c4a_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a12 c4a_qb o3 c4a_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4a13 c4a_s3 c4a_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4ip o4 c4a_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4in o4 c4a_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* c4b: Q2 <= Q1.m3; stage 1 X = NAND(o4,m3)
Nc4b1 c4b_pu o4 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b2 c4b_pu m3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b3 c4b_x o3 c4b_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b4 c4b_x o4 c4b_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b5 c4b_pd m3 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b6 c4b_y o3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b7 c4b_y c4b_x c4b_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b8 c4b_s2 o3 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b9 c4b_qb c4b_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b10 c4b_qb o3 c4b_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4b11 c4b_s3 c4b_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* c4m: M4 <= Q1 (modin_4 = 1); stage 1 an inverter of o4
Nc4m1 c4m_x o3 c4m_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m2 c4m_pu o4 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m3 c4m_x o4 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m4 c4m_y o3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m5 c4m_y c4m_x c4m_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m6 c4m_s2 o3 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m7 c4m_qb c4m_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m8 c4m_qb o3 c4m_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4m9 c4m_s3 c4m_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4mip m4q c4m_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nc4min m4q c4m_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Cw_m4b m4b vss {cw}
Cw_c4a_pm c4a_pm vss {cw}
Cw_c4a_pu c4a_pu vss {cw}
Cw_c4a_x c4a_x vss {cw}
Cw_c4a_pd c4a_pd vss {cw}
Cw_c4a_y c4a_y vss {cw}
Cw_c4a_s2 c4a_s2 vss {cw}
Cw_c4a_qb c4a_qb vss {cw}
Cw_c4a_s3 c4a_s3 vss {cw}
Cw_o4 o4 vss {cw}
Cw_c4b_pu c4b_pu vss {cw}
Cw_c4b_x c4b_x vss {cw}
Cw_c4b_pd c4b_pd vss {cw}
Cw_c4b_y c4b_y vss {cw}
Cw_c4b_s2 c4b_s2 vss {cw}
Cw_c4b_qb c4b_qb vss {cw}
Cw_c4b_s3 c4b_s3 vss {cw}
Cw_c4m_pu c4m_pu vss {cw}
Cw_c4m_x c4m_x vss {cw}
Cw_c4m_y c4m_y vss {cw}
Cw_c4m_s2 c4m_s2 vss {cw}
Cw_c4m_qb c4m_qb vss {cw}
Cw_c4m_s3 c4m_s3 vss {cw}
Cw_m4q m4q vss {cw}

*================ retiming shift register (clock ck) ================
* r1 stores a1 = M3 . NOT a4 (stage 1 X = NAND(m3q, a4b)), node r1_qb = NOT a1. The NOT a4 term
* ends a1 after exactly 4 periods (a4 = a1 delayed 3 edges), so divo = a1 needs no AND with a
* later tap and nothing but r1 switches in divo's path on the retimed edge.
Nr1_1 r1_x ck r1_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_2 r1_pu m3q vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_2b r1_pu a4b vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_3 r1_x m3q r1_pd vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_3b r1_pd a4b vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_4 r1_y ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_5 r1_y r1_x r1_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_6 r1_s2 ck vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_7 r1_qb r1_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_8 r1_qb ck r1_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr1_9 r1_s3 r1_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* r2 (input r1_qb): node r2_qb = a2
Nr2_1 r2_x ck r2_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_2 r2_pu r1_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_3 r2_x r1_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_4 r2_y ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_5 r2_y r2_x r2_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_6 r2_s2 ck vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_7 r2_qb r2_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_8 r2_qb ck r2_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr2_9 r2_s3 r2_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* r3 (input r2_qb): node r3_qb = NOT a3
Nr3_1 r3_x ck r3_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_2 r3_pu r2_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_3 r3_x r2_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_4 r3_y ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_5 r3_y r3_x r3_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_6 r3_s2 ck vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_7 r3_qb r3_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_8 r3_qb ck r3_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr3_9 r3_s3 r3_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* r4 (input r3_qb): node r4_qb = a4
Nr4_1 r4_x ck r4_pu vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_2 r4_pu r3_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_3 r4_x r3_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_4 r4_y ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_5 r4_y r4_x r4_s2 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_6 r4_s2 ck vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_7 r4_qb r4_y vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_8 r4_qb ck r4_s3 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nr4_9 r4_s3 r4_y vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* a3 = NOT r3_qb, a4b = NOT r4_qb
Na3p a3 r3_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Na3n a3 r3_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Na4p a4b r4_qb vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Na4n a4b r4_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* divo = a1 = NOT r1_qb (3-fin inverter)
Ndop divo r1_qb vdd vdd pmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
Ndon divo r1_qb vss vss nmos_rvt l=20n nfin=3 asej={3*aj} adej={3*aj}
* w4b = NOT w4 (a quasi-static configuration input: no timing path)
Nw4ip w4b w4 vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nw4in w4b w4 vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
* en = AOI21: NOT(r1_qb + a3 . w4b) = a1 . (NOT a3 + w4)
*   w4 = 0: a1 . NOT a3, 2 VCO periods (a3 has always been low >= 1 period when a1 rises)
*   w4 = 1: a1 = divo, 4 VCO periods
* pull-up: r1_qb's pmos at the rail, then a3's and w4b's pmos in parallel to en (with w4 = 0, today's NOR
* stack with one more off device on en_m and en). Pull-down: r1_qb's nmos alone (en's fall with w4 = 1,
* from a1's flip-flop as divo's), and a3's nmos on en above w4b's (the static one at the rail, so that en_n
* sits at vss and a3 switches a grounded stack), 4 fins each so that the series pair drives about as
* today's 2-fin a3 nmos (en's fall with w4 = 0)
Nenp1 en_m r1_qb vdd vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nenp2 en a3 en_m vdd pmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nenp3 en w4b en_m vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nenn1 en r1_qb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nenn2 en a3 en_n vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nenn3 en_n w4b vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Cw_r1_pu r1_pu vss {cw}
Cw_r1_pd r1_pd vss {cw}
Cw_r1_x r1_x vss {cw}
Cw_r1_y r1_y vss {cw}
Cw_r1_s2 r1_s2 vss {cw}
Cw_r1_qb r1_qb vss {cw}
Cw_r1_s3 r1_s3 vss {cw}
Cw_r2_pu r2_pu vss {cw}
Cw_r2_x r2_x vss {cw}
Cw_r2_y r2_y vss {cw}
Cw_r2_s2 r2_s2 vss {cw}
Cw_r2_qb r2_qb vss {cw}
Cw_r2_s3 r2_s3 vss {cw}
Cw_r3_pu r3_pu vss {cw}
Cw_r3_x r3_x vss {cw}
Cw_r3_y r3_y vss {cw}
Cw_r3_s2 r3_s2 vss {cw}
Cw_r3_qb r3_qb vss {cw}
Cw_r3_s3 r3_s3 vss {cw}
Cw_r4_pu r4_pu vss {cw}
Cw_r4_x r4_x vss {cw}
Cw_r4_y r4_y vss {cw}
Cw_r4_s2 r4_s2 vss {cw}
Cw_r4_qb r4_qb vss {cw}
Cw_r4_s3 r4_s3 vss {cw}
Cw_a3 a3 vss {cw}
Cw_a4b a4b vss {cw}
Cw_en_m en_m vss {cw}
Cw_w4b w4b vss {cw}
Cw_en_n en_n vss {cw}

.ends kc_div
