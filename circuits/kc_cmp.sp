* kc_cmp: clocked comparator on the differential-mode voltage of the split filter's taps, with a digital
* offset trim
*
* Purpose. Once a reference period the gain calibration needs the sign of v(cala) - v(calb), the
* differential-mode voltage that the mis-cancelled pump and DAC charge leaves on the two filter halves
* over a window. Both taps sit at a common mode inside the control window (0.28 to 0.42 V,
* benches/osc/window.sh; the figures below are measured at its ends and middle) and differ by a fraction
* of a millivolt, and they are filter nodes: the comparator must not disturb them. The calibration needs the
* comparator's offset at about 0.5 mV at 3 sigma: so the offset is made small by area (below), and the
* rest is trimmed out by the logic (offset trim, in the background, with the halves equalised).
*
* Ports: clk  250 MHz reference (logic). With ls = 0 it evaluates on clk's falling edge and resets while clk
*             is high; with ls = 1 it evaluates on clk's rising edge and resets while clk is low
*        inp  filter tap a (cala); inn  filter tap b (calb)
*        q    decision, 1 when v(inp) > v(inn) (plus the trim); set shortly after the deciding edge (clk's
*             fall with ls = 0, its rise with ls = 1), held until the next deciding edge
*        ib   bias: kc_bias sinks 10 uA from this pin
*        os0..os4  trim magnitude (os0 the LSB), oss trim sign, from the logic (full swing, static while
*             deciding). Raising the code with oss = 1 acts as a positive input offset (q = 1 more likely),
*             with oss = 0 as a negative one.
*        ls   the low-spur configuration from the logic (dout[59], CTRL bit 7 ls AND NOT hold; full swing,
*             quasi-static): 1 moves the decision to ref's rising edge. With ls = 1 kc_pfd holds dn on for the
*             DAC's en pulse, so the period's held dn pulse and the DAC's pulse run until up to 3.1 ns after
*             ref's rising edge (3.2 GHz, the segmented quantizer), past ref's falling edge (2 ns), where the
*             comparator decides with ls = 0; at the next rising edge every pulse of the period has been over
*             for 0.9 ns or more. The logic reads q accordingly (kc_gaincal takes cmp_q at the falling edge
*             2 ns after the deciding rise with ls = 1), and so does the model (its sample at ref's rise).
*        vdd vss  supply (vdd_pfd line) and ground
*
* Topology.
*  Preamplifier (gain and isolation): ib meets the diode-connected pmos Nmib; Nmtl mirrors it 1:4 into the
*  tail tl (40 uA) of a pmos input pair Nmpa (inp) / Nmpb (inn), whose drains ca / cb feed two common-gate
*  pmos cascodes Nmka / Nmkb (gates at vss) into the outputs oa / ob, loaded by resistors Rla / Rlb to vss.
*  A pmos pair keeps its gates at the filter's low common mode. Resistor loads give the most gain the
*  headroom allows and add no threshold mismatch: the gain is gm*R = I*R/(n*VT), and I*R, the outputs'
*  common mode, must stay near 0.15 V so the pair and its cascodes stay in saturation with the inputs at the
*  window's low end at ss (failure note "kc_cmp: the resistor-loaded preamp lost its gain at ss with the
*  inputs at 0.20 V"): a gain of about 4 to 5 at every corner (R spreads with rspread, the common mode with
*  it). The cascodes hold the pair's drains still when each decision kicks oa / ob by about 0.1 V (the latch
*  inputs' gate charge): without them the 20 nm pair's low output resistance let its tail follow, and both
*  reached the taps through the pair's overlap capacitance (failure note "kc_cmp at l = 20n: the same gate
*  area as many short fins kicked the taps four times harder"). The diode loads of the first cut had the
*  pair's gm in weak inversion, so their threshold mismatch came in one to one (gain 2.85; 8.5 mV sigma in
*  the design review).
*  Offset trim: on each output five binary-weighted resistor legs to vss (Rta0..4 on oa, Rtb0..4 on ob),
*  each through two series nmos switches, its magnitude bit os_k and then the side's sign (oss on the oa
*  legs, its inverse ossb, from Nsi1/Nsi2, on the ob legs); Rma?/Rmb? (1 GOhm) hold each stack's middle
*  node when both of its switches are off (failure note "kc_cmp: the offset trim's switch stacks left
*  nodes floating"). Both outputs carry
*  the same network whatever the code, so the trim itself adds no offset. A leg adds 2^k * G_lsb to its
*  output's load, which lowers that output as an input difference of about 2^k * G_lsb*R * n*VT would:
*  with oss = 1 the legs pull oa down, as a higher v(inp) does, so q = 1 becomes more likely (the
*  contract's sign). The step is a ratio of ideal resistors (matched) times n*VT: it grows with
*  temperature (largest at ss, 125 C) and keeps its binary weights at every corner; the range compresses
*  by about a tenth at code 31 (the loaded side's gain falls), monotonic throughout.
*  Clock path: the latch's clock is ck = clk XOR ls, a transmission-gate XOR: Nxl1/Nxl2 make lsb = NOT ls,
*  Nxc1/Nxc2 clkb = NOT clk, and two transmission gates drive ck, Nxan/Nxap (on while ls = 0) from clk and
*  Nxbn/Nxbp (on while ls = 1) from clkb. With ls = 0, ck is clk through one conducting gate (a few ps, the
*  deciding edge as before); with ls = 1, ck is clk inverted: high (reset) while ref is low, falling (deciding)
*  at ref's rise. The clock path touches only the latch's clock gates (Nmt, Nmr1..Nmr4): the preamplifier,
*  and through it the inputs' kickback, is as before.
*  Latch: a pmos-input StrongARM. Nmt (gate ck) is the tail; Nmi1 (gate oa) / Nmi2 (gate ob) the inputs;
*  Nmc1/Nmc2 (pmos) and Nmn1/Nmn2 (nmos) the cross-coupled inverters with outputs la / lb; Nmr1..Nmr4 (gate
*  ck) pull la, lb, p1, p2 to vss while ck is high, so no decision is remembered into the next one. When
*  ck falls, the side with the lower input (more current) rises first: la = 1 when oa < ob, that is when
*  v(inp) > v(inn). The pmos input suits the preamp's output common mode of about 0.15 V.
*  Output: la and lb each drive one equal inverter (Ni1..Ni4: the same light load on both latch outputs,
*  whatever q holds), then an SR latch of two NAND2 gates, q = nand(lan, qb), qb = nand(lbn, q): set by la,
*  reset by lb, held while both are low (ck high, reset phase), so q stays valid from one deciding edge to
*  the next: with ls = 1 it is set shortly after ref's rise and does not change at ref's fall.
*
* Sizes and reasons (offsets by the mismatch convention: sigma(Vt) = 15 mV * sqrt(1 fin * 20 nm / (nfin*L))).
* Every transistor is one l = 20n gate, the kit's one gate length (ASAP7 GATE.W.1): no stacks. Matching comes
* from fins, isolation from the cascodes.
*  Nmib, Nmtl: pmos_rvt, 16 and 64 fins (1:4, 40 uA tail), about 0.6 uA a fin. rvt, not lvt: a 20 nm lvt
*   diode's |Vgs| left the ib pin at 0.49 to 0.52 V, above the 0.25 to 0.45 V that kc_bias's sink is drawn
*   for; with rvt the pin sits at 0.395 / 0.404 / 0.404 V (tt / ss / ff; operating point, 10 uA into ib).
*   Their mismatch (3.75 / 1.9 mV) sets the tail current to some 10%, and with it the gain and the outputs'
*   common mode, not the offset. The tail's |Vds| is 0.126 / 0.166 / 0.115 V at the window's top (0.42 V);
*   its current falls by 12 / 10 / 14% from 0.28 to 0.42 V inputs (the 20 nm device's drain sensitivity),
*   the gain with it (below). 40 uA with 7.5 kOhm loads rather than 20 uA with 15 kOhm: the same gain, half
*   the outputs' time constant (about 0.2 ns with the latch's input gates), so each decision's kick on oa/ob
*   has died out before the next one.
*  Nmpa, Nmpb: pmos_lvt 480 fins: 15 mV * sqrt(1/480) = 0.68 mV each, 0.97 mV for the pair, the largest term
*   of the offset. 0.04 uA a fin is deep weak inversion: the most gm per current and a low |Vgs| (0.16 / 0.09 /
*   0.21 V at 0.28 V inputs). Not 960 fins (0.48 mV): a fin's overlap capacitance does not shrink with the
*   gate, and 960 fins had 27.7 fF at inp against 12.6 fF for 480 (ac at 1 GHz, tt; 10.4 fF for the former
*   192 fins at 96 nm), about 1.3% of the taps' 1 pF, and twice the kick. lvt, not slvt: an slvt pair's tail
*   sat 9 mV above 0.28 V inputs at ss and the pair left saturation.
*  Nmka, Nmkb: pmos_rvt 32 fins, gates at vss: their sources ca / cb sit at one |Vgs| (0.31 / 0.27 / 0.33 V
*   at tt / ss / ff), below the tail's lowest point and above the outputs; at ss with the inputs at 0.28 V
*   (the tightest) the pair keeps |Vds| = 93 mV and each cascode 92 mV, about 2.7 VT at 125 C, both in
*   weak-inversion saturation (operating point). rvt and few fins put ca that high; a cascode's own
*   mismatch reaches the input divided by its intrinsic gain.
*  Rla, Rlb 7.5 kOhm: 20 uA each, so the outputs sit at 0.15 V (times rspread).
*  Trim legs Rt?0..Rt?4 = 800, 400, 200, 100, 50 kOhm: the LSB leg adds 7.5k/800k = 0.94% to the load
*   conductance, which moves the output as an input difference of that share of n*VT over the preamp's gain
*   would: about 0.24 mV at tt (0.32 at ss, 0.19 at ff, measured below); 31 LSB is the range. The legs are
*   sized for that step (the cascoded preamp's higher gain would have shrunk it to 0.19 mV at tt with the
*   former 945 kOhm LSB): it scales with temperature, so at ff (-40 C) the range must still cover the
*   3-sigma offset, and the step at ss leaves at most half a step after trimming. Leg switches nmos_rvt,
*   1, 2, 4, 8, 16 fins (both of a stack): each stack's on-resistance is the same few percent of its leg's
*   resistor, so the weights stay binary.
*  Nmt: pmos_rvt 24 fins; Nmi1/Nmi2 pmos_lvt 192 fins: 1.08 mV each (the fins x length of the former 64
*   fins at 60 nm), 1.53 mV for the pair, divided by the preamp's gain of about 4.5; lvt inputs because the
*   gates sit at 0.1 to 0.18 V. Nmc pmos_lvt 32 fins, Nmn nmos_lvt 32 fins (2.65 mV each, as the former 16
*   fins at 40 nm): their mismatch reaches the input through the latch's input pair and the preamp's gain.
*   Nmr1..Nmr4: nmos_rvt 2 fins: they clear the latch's nodes well inside the 2 ns reset half period.
*  Coa, Cob 6 fF: they hold the preamp outputs still when the latch's clock edges kick them through the
*   latch inputs' gate capacitance (failure note "kc_cmp: 19 mV kickback on the taps
*   through 10 kOhm").
*  Output inverters rvt 1 fin, NAND2 gates rvt 2 fins, l = 20n: they drive the logic's input.
*  Clock path, all rvt, l = 20n: Nxc1/Nxc2 8 fins each, Nxan/Nxap/Nxbn/Nxbp 8 fins each, Nxl1/Nxl2 1 fin.
*   ck drives what clk drove before, Nmt (24 fins) and Nmr1..Nmr4 (2 fins each), plus the gates' diffusions;
*   with 8 fins a transmission gate passes clk with 2 to 5 ps of delay and ck's edges stay near the
*   source's (10-90%: 16.7 ps rising, 17.6 ps falling at tt against the bench clock's 16 ps), and the 8-fin
*   inverter, through the other gate, gives ck 13 to 16 ps edges with ls = 1 (tt; development deck, the
*   bench's 20 ps clock). ls is static: its inverter has one fin.
*
* Measured (schematic; benches/cmp/run.sh CORNER with KC_CMP_CM="0.35 0.28 0.42", run here on the devices of
* commit bc98723, 2026-12-22; tt / ss / ff at 0.35 V unless named):
*   offset at trim 0, no mismatch: -0.004 / 0.004 / -0.004 mV (the binary search's resolution, 4 uV) at all
*   three common modes; polarity +1; trim step (the switching point's move per code, code 31 of either
*   sign) 0.237 / 0.318 / 0.185 mV, range +-7.35 / 9.85 / 5.75 mV (0.28 V: 7.41 / 10.58 / 5.75; 0.42 V:
*   7.32 / 9.72 / 5.74); monotonic over all 63 codes at every corner and common mode, largest step error
*   0.27 / 0.31 / 0.27 LSB (operating points); preamp gain 4.67 / 4.32 / 4.48 (0.28 V: 4.89 / 3.97 / 4.81;
*   0.42 V: 4.36 / 4.18 / 4.13); clk-to-q 54 / 77 / 39 ps at 1 mV (50 / 71 / 37 ps at 10 mV);
*   input-referred noise 0.33 / 0.38 / 0.31 mV rms (an estimate: the preamp's .noise over its gain; at most
*   0.41 mV, ss at 0.28 V); power 35.2 / 35.1 / 35.7 uW (33.4 to 37.6 over the common modes).
*   On the real taps (20 kOhm, 1 pF) at vd = 0 the comparator leaves at most 0.022 uV of difference at its
*   decisions; tap_kick_cm_mv 2.97 / 2.55 / 3.43 mV (2.4 to 3.7 over the common modes) is the taps' largest
*   common-mode excursion from 8 ns on, and is their settling from the deck's start (the pair's gate charge,
*   20 kOhm x 1 pF): the swing of one period once settled, 40 to 44 ns of the same deck, is 0.25 mV peak to
*   peak at tt (a development run of the bench's tap deck). Through 10 kOhm with no capacitor (kickback_mv,
*   kickback_diff_mv): 35 / 52 / 25 mV and 6.6 / 5.6 / 4.7 mV.
*   Model (kcsim's start-up grid of the model bench, 100 cold starts, on the committed fits tests/cases/model/
*   fit_CORNER.txt with their five comparator keys replaced by the figures above; a development estimate, not
*   the model bench): cal_error_pct 1.41 / 0.98 / 1.01, lock_time_us 7.2 / 7.2 / 7.2 (1.41 / 0.93 / 1.01 and
*   7.2 / 9.4 / 7.2 with the long-device netlist's figures of the same bench on the same fits).
*   Mismatch (benches/cmp/mismatch.sh CORNER, the convention's delvtrand on all 51 devices, seeds 1..30, trim 0,
*   inputs at 0.35 V, same commit and date; the 3-sigma figure is |mean| + 3 sigma of the 30 draws): tt mean
*   0.25 mV, sigma 1.10 mV, 3 sigma 3.56 mV; ss 0.24 / 1.19 / 3.80 mV; ff 0.24 / 1.11 / 3.57 mV; each inside the trim's
*   range at that corner (7.35 / 9.85 / 5.75 mV; ff the tightest, 2.18 mV to spare). The window's ends were
*   not drawn (the trim's range there is within 0.02 mV of the middle's at ff, above). The long-device
*   netlist's header gave tt 0.16 / 1.11 / 3.49, ss 0.15 / 1.30 / 4.04, ff 0.16 / 1.11 / 3.49 mV (not rerun here).
*   Offset trim over temperature (benches/cmp/drift.sh: 3.5 mV on Nmpa, tt models, code 14 trimmed at 25 C):
*   residual 0.047 mV at 25 C, drift +1.18 mV at 125 C and -0.77 mV at -40 C (steps 0.237 / 0.316 /
*   0.186 mV), against the +-1.2 mV the model bench's cal_error_osdrift_pct runs assume.
*   Near the switching point (within about 0.03 mV) a mismatched comparator can alternate its decisions
*   from one period to the next (seen at tt on draw 2 of an earlier cut): a limit cycle far below its noise.
*   The figures above are of the circuit before the clock path (ls); not rerun at 0.28 and 0.42 V since, nor
*   the mismatch bench (its draws now cover 59 devices) and the drift bench.
* Measured with the clock path (schematic, inputs at 0.35 V, run here 2026-12-22; before: f6f6fac, the circuit
* without ls, with that commit's benches; after: e064dae; tt / ss / ff):
*   The cmp bench (benches/cmp/run.sh CORNER, ls tied low), before -> after: offset -0.00391 / 0.00391 / -0.00391
*   mV both; trim step 0.23696 -> 0.23683 / 0.31786 -> 0.31773 / 0.18542 -> 0.18529 mV; preamp gain, the 63 codes'
*   operating points, cmp_noise_mv (0.32840 / 0.37698 / 0.31381) and tap_kick_diff_uv (0.022 / 0.013 / 0.016)
*   the same to every printed digit; kickback_diff_mv 6.6132 -> 6.5577 / 5.5527 -> 5.4964 / 4.7246 -> 4.6835,
*   kickback_mv 34.87 -> 34.74 / 52.09 -> 51.55 / 24.89 -> 24.97; power 35.19 -> 35.26 / 35.07 -> 35.15 /
*   35.74 -> 35.82 uW; cmp_memory_mv at tt (KC_CMP_MEMORY=1) -0.00391 both. clk-to-q moved: cmp_delay_ps
*   54.11 -> 57.86 / 77.04 -> 82.32 / 39.42 -> 42.05 ps (10 mV: 50.20 -> 53.97 / 71.16 -> 76.45 / 36.92 ->
*   39.57), the transmission gate's delay in the clock path (failure note "kc_cmp: the clock path's XOR (ls)
*   adds 3 to 5 ps to clk-to-q in the plain configuration").
*   The model fit's comparator keys (benches/model/fit.sh DIR CORNER spur with KC_FIT_ONLY="cmp noise", as the
*   model bench runs those two benches), before -> after: cmp_offset_mv 0 -> 0 (all three), cmp_polarity 1,
*   cmp_noise_mv 0.330193 / 0.378635 -> 0.378636 / 0.315524, cmp_os_lsb_mv 0.232258 -> 0.235484 (tt: the
*   staircase's fine threshold at code -31 moved from 7.2 to 7.4 mV, two of its 0.1 mV levels; the cmp bench's
*   binary search put that switching point at 7.35 mV both times) / 0.306452 both / 0.183871 both;
*   cmp_delay_ps 47.83 -> 51.81 / 69.77 -> 71.86 / 33.94 -> 37.72 ps.
*   The deciding edge (benches/cmp/ls.sh, the cmp bench's segment ls; kc_cmp alone, clk 250 MHz with 20 ps
*   edges, +-1 mV of either sign through 10 kOhm, trim 0): with ls = 1 every q edge comes 51.28 to 63.08 /
*   72.17 to 88.90 / 37.40 to 45.57 ps after clk's rise (six edges, three of each direction), none at clk's
*   fall, q as decided 0.5 ns after the rise, 0.5 ns after the fall and 50 ps before the next rise; with
*   ls = 0 the same from clk's fall, 46.49 to 57.94 / 65.62 to 82.48 / 33.98 to 42.11 ps, none at the rise.
*   The worst edge with ls = 1 from the rise against ls = 0 from the fall: +5.14 / +6.42 / +3.46 ps (clkb's
*   inverter before its transmission gate).
* Transistor count: 59 (51 before the clock path), no stacks (every device one 20 nm gate). Every local net carries the wire load cw.
.param cw={0.15f*wirescale*cspread}
.subckt kc_cmp clk inp inn q ib os0 os1 os2 os3 os4 oss ls vdd vss
.param aj=1.19e-15

* ---- preamplifier ----
Nmib  ib ib vdd vdd pmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nmtl  tl ib vdd vdd pmos_rvt l=20n nfin=64 asej={64*aj} adej={64*aj}
Nmpa  ca inp tl vdd pmos_lvt l=20n nfin=480 asej={480*aj} adej={480*aj}
Nmka  oa vss ca vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nmpb  cb inn tl vdd pmos_lvt l=20n nfin=480 asej={480*aj} adej={480*aj}
Nmkb  ob vss cb vdd pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Rla   oa vss {7.5k*rspread}
Rlb   ob vss {7.5k*rspread}
Coa   oa vss {6f*cspread}
Cob   ob vss {6f*cspread}

* ---- offset trim: binary resistor legs on each output, each through two series nmos switches (its
* magnitude bit, then the side's sign: oss on the oa legs, ossb on the ob legs); Rm.. keep the mid-nodes defined
Nsi1  ossb oss vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nsi2  ossb oss vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Rta0  oa ta0 {800k*rspread}
Nta0m ta0 os0 ma0 vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nta0s ma0 oss vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Rma0  ma0 vss {1g*rspread}
Rta1  oa ta1 {400k*rspread}
Nta1m ta1 os1 ma1 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nta1s ma1 oss vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Rma1  ma1 vss {1g*rspread}
Rta2  oa ta2 {200k*rspread}
Nta2m ta2 os2 ma2 vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Nta2s ma2 oss vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Rma2  ma2 vss {1g*rspread}
Rta3  oa ta3 {100k*rspread}
Nta3m ta3 os3 ma3 vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nta3s ma3 oss vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Rma3  ma3 vss {1g*rspread}
Rta4  oa ta4 {50k*rspread}
Nta4m ta4 os4 ma4 vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Nta4s ma4 oss vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Rma4  ma4 vss {1g*rspread}
Rtb0  ob tb0 {800k*rspread}
Ntb0m tb0 os0 mb0 vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ntb0s mb0 ossb vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Rmb0  mb0 vss {1g*rspread}
Rtb1  ob tb1 {400k*rspread}
Ntb1m tb1 os1 mb1 vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Ntb1s mb1 ossb vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Rmb1  mb1 vss {1g*rspread}
Rtb2  ob tb2 {200k*rspread}
Ntb2m tb2 os2 mb2 vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Ntb2s mb2 ossb vss vss nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj}
Rmb2  mb2 vss {1g*rspread}
Rtb3  ob tb3 {100k*rspread}
Ntb3m tb3 os3 mb3 vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Ntb3s mb3 ossb vss vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Rmb3  mb3 vss {1g*rspread}
Rtb4  ob tb4 {50k*rspread}
Ntb4m tb4 os4 mb4 vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Ntb4s mb4 ossb vss vss nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj}
Rmb4  mb4 vss {1g*rspread}

* ---- the latch's clock: ck = clk XOR ls, a transmission-gate XOR (lsb = NOT ls, clkb = NOT clk; the gate
* Nxan/Nxap passes clk while ls = 0, Nxbn/Nxbp passes clkb while ls = 1)
Nxl1  lsb  ls   vdd  vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nxl2  lsb  ls   vss  vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nxc1  clkb clk  vdd  vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nxc2  clkb clk  vss  vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nxan  ck   lsb  clk  vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nxap  ck   ls   clk  vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nxbn  ck   ls   clkb vss nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}
Nxbp  ck   lsb  clkb vdd pmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj}

* ---- StrongARM latch, pmos input ----
Nmt   x  ck  vdd vdd pmos_rvt l=20n nfin=24 asej={24*aj} adej={24*aj}
Nmi1  p1 oa x   vdd pmos_lvt l=20n nfin=192 asej={192*aj} adej={192*aj}
Nmi2  p2 ob x   vdd pmos_lvt l=20n nfin=192 asej={192*aj} adej={192*aj}
Nmc1  la lb p1  vdd pmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nmc2  lb la p2  vdd pmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nmn1  la lb vss vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nmn2  lb la vss vss nmos_lvt l=20n nfin=32 asej={32*aj} adej={32*aj}
Nmr1  la ck  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nmr2  lb ck  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nmr3  p1 ck  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nmr4  p2 ck  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}

* ---- output: la, lb buffered by equal inverters (the same light load on both latch outputs, whatever q
* holds), then an SR latch of two NAND2 gates: q = nand(lan, qb), qb = nand(lbn, q)
Ni1   lan la  vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ni2   lan la  vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ni3   lbn lb  vdd vdd pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Ni4   lbn lb  vss vss nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj}
Nq1   q   lan vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nq2   q   qb  vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nq3   q   lan nq  vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nq4   nq  qb  vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb1   qb  lbn vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb2   qb  q   vdd vdd pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb3   qb  lbn nqb vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}
Nb4   nqb q   vss vss nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj}

* ---- wire load on every local net ----
Cw_tl  tl  vss {cw}
Cw_ca  ca  vss {cw}
Cw_cb  cb  vss {cw}
Cw_oa  oa  vss {cw}
Cw_ob  ob  vss {cw}
Cw_ossb ossb vss {cw}
Cw_ta0 ta0 vss {cw}
Cw_ta1 ta1 vss {cw}
Cw_ta2 ta2 vss {cw}
Cw_ta3 ta3 vss {cw}
Cw_ta4 ta4 vss {cw}
Cw_ma0 ma0 vss {cw}
Cw_ma1 ma1 vss {cw}
Cw_ma2 ma2 vss {cw}
Cw_ma3 ma3 vss {cw}
Cw_ma4 ma4 vss {cw}
Cw_tb0 tb0 vss {cw}
Cw_tb1 tb1 vss {cw}
Cw_tb2 tb2 vss {cw}
Cw_tb3 tb3 vss {cw}
Cw_tb4 tb4 vss {cw}
Cw_mb0 mb0 vss {cw}
Cw_mb1 mb1 vss {cw}
Cw_mb2 mb2 vss {cw}
Cw_mb3 mb3 vss {cw}
Cw_mb4 mb4 vss {cw}
Cw_x   x   vss {cw}
Cw_ck  ck  vss {cw}
Cw_clkb clkb vss {cw}
Cw_lsb lsb vss {cw}
Cw_p1  p1  vss {cw}
Cw_p2  p2  vss {cw}
Cw_la  la  vss {cw}
Cw_lb  lb  vss {cw}
Cw_lan lan vss {cw}
Cw_lbn lbn vss {cw}
Cw_nq  nq  vss {cw}
Cw_qb  qb  vss {cw}
Cw_nqb nqb vss {cw}
.ends kc_cmp
