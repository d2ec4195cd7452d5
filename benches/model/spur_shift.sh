# benches/model/spur_shift.sh: sourced by benches/model/run.sh and scripts/spurs.sh (make spurs). The 3-sigma pump
# case of the fractional-spur figures (model/openloop.h pump_shifted): the up/down current mismatch whose static
# phase offset moves by the pump bench's worst seed against its nominal deck. Constants, not read from the pump
# bench at run time (benches share no results). Made by `make pump-mc CORNER=tt|ss|ff` (benches/pump/run.sh,
# schematic, ngspice, seeds 1..20 of delvtrand, on the circuits of fac6d1b, 2026-12-21 05:31-05:52 UTC, KC_JOBS=2):
#   corner  nominal deck   worst seed (largest |seed - nominal|)   shift     spe_sigma_ps  spe_3sigma_ps  reset_ps
#   tt      +0.892 ps      seed 10: +4.280 ps                       +3.389 ps  1.527         5.048          47.01
#   ss      -0.054 ps      seed 10: +5.069 ps                       +5.123 ps  1.973         6.308          66.78
#   ff      +0.966 ps      seed  9: -2.005 ps                       -2.971 ps  1.258         4.324          34.54
# The worst of 20 seeds lies at 2.2 / 2.6 / 2.4 sample sigma from the nominal deck. The whole offset of a seed is
# taken as current mismatch, though part of it is the PFD's own up/down skew (a shift, which folds nothing): the
# case overstates the pump's nonlinearity, it does not understate it.
# spur_shift_ps CORNER: prints the shift in ps; fails for another corner.
spur_shift_ps() {
  case $1 in
    tt) echo 3.389 ;;
    ss) echo 5.123 ;;
    ff) echo -2.971 ;;
    *) echo "spur_shift_ps: no 3-sigma pump shift for corner '$1' (tt, ss or ff)" >&2; return 1 ;;
  esac
}
