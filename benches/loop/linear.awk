# benches/loop/linear.awk: the loop as a linear system with the blocks' gains, for the phase-step
# comparison (a cross-check beside the model, and the start's check in docs/failures/loop-start-charge-on-c2.md).
#
#   awk -f linear.awk -v icp=A -v kvco=HZ_PER_V -v f0=HZ -v rz=OHM -v c1=F -v c2=F -v rc=OHM -v cc=F \
#       -v fref=HZ -v nfrac=N -v pe0=S -v n=CYCLES [-v dva=V] [-v pre="T:Q,T:Q,..."] [-v dt=S] [E_SERIES.csv]
#
# The PFD and pump give a charge icp * phi_k (icp: the pump's charge gain as a current, C/s) at each reference
# edge k, phi_k = the divider's phase error less the modulator's pattern (the DAC cancels the pattern's charge;
# cancellation taken as exact). The charge goes into one filter half; the ring follows the mean of the two, so the
# loop splits it equally (the mean is the same either way). Each half: lf node with c2, rz to z with c1, rc to the
# tap c with cc (circuits/kc_lf.sp). The ring: f = f0 + kvco * (mean of the halves' lf nodes - V0). The divider
# edge k+1 then comes (1/f0) * integral of (f - f0) dt earlier than edge k + Tref (m = nfrac on average).
# Start: every node at V0 (deviation 0), but half a's lf and z nodes lowered by dva, and charges Q (C) into half a
# at times T (s, from R3's reference edge; negative: before it), the old start's reset cycles. R3's reference
# edge is placed pe0 before the divider's R3 of an open-loop run at the ring's start control (half a at V0 - dva,
# as the old bench's preset runs), so the phase at R3 is pe0 less what the loop's ring gained on that run.
# Output: k (0 = R3), t_ref_ns (from R3's reference edge), pe_ps, E; E and the pattern E * Tvco come from the
# optional E series (a CSV with the columns k and E, k = 0 at R3), else 0.
BEGIN { FS = "," }
FNR == 1 { for (i = 1; i <= NF; i++) col[$i] = i; next }
{ e[$(col["k"]) + 0] = $(col["E"]) + 0 }
END {
  if (dt == "") dt = 2e-12
  tref = 1 / fref; tvco = 1 / (nfrac * fref)
  # state: half a (la, za, ca), half b (lb, zb, cb), deviations from V0
  la = -dva; za = -dva; ca = -dva; lb = 0; zb = 0; cb = 0
  np = 0
  if (pre != "") { m = split(pre, pp, ";"); for (i = 1; i <= m; i++) { split(pp[i], tq, ":"); pt[++np] = tq[1] + 0; pq[np] = tq[2] + 0 } }
  t = (np > 0 && pt[1] < 0) ? pt[1] - dt : 0
  # run the pre-charges up to R3's reference edge (t = 0); the ring's frequency error before R3 moves R3 itself:
  # the phase at R3 is pe0 less what the ring gained before it (the bench places R3's reference edge at the
  # divider's open-loop R3)
  ip = 1; acc = 0
  while (t < 0) {
    while (ip <= np && pt[ip] <= t) { la += pq[ip] / c2; ip++ }
    vm = (la + lb) / 2; acc += kvco * (vm + dva / 2) * dt
    step()
    t += dt
  }
  phi = pe0 - acc / f0
  for (k = 0; k < n; k++) {
    printf "%d,%.6f,%.6f,%.9f\n", k, k * tref * 1e9, (phi + e[k] * tvco) * 1e12, e[k]
    q = icp * phi
    la += q / 2 / c2; lb += q / 2 / c2
    acc = 0
    for (s = 0; s < tref; s += dt) { vm = (la + lb) / 2; acc += kvco * vm * dt; step() }
    phi = phi - acc / f0
  }
}
function step(   i1, i2, i3) {
  # half a
  i1 = (la - za) / rz; i2 = (za - ca) / rc
  la -= i1 * dt / c2; za += (i1 - i2) * dt / c1; ca += i2 * dt / cc
  i1 = (lb - zb) / rz; i2 = (zb - cb) / rc
  lb -= i1 * dt / c2; zb += (i1 - i2) * dt / c1; cb += i2 * dt / cc
}
