// model/linear.h: the loop linearised at its lock point (bandwidth and phase margin).
//
// Equations (docs/loop.md, "The loop filter"; the split filter seen as one):
//   L(s) = Icp * Kvco * Z(s) / (N s) * exp(-s Td)
//   Icp  = (I_up + I_dn)/2 from the pump table at the lock voltage, A
//   Kvco = dT_b/dvc from the ring table at the chosen band and the lock voltage, Hz/V
//   Z(s) = Zh(s)/2: each period the current lands in one half and the ring reads the mean of the two,
//          Zh = 1/(s C2h) || (Rz + 1/(s C1h) || (Rc + 1/(s Cc)))   (one half, with its comparator tap)
//   Td   = Tref/2, the PFD's sampling delay (a sampled phase detector seen as half a period's delay)
//   bandwidth: the unity-gain frequency |L(j 2 pi fc)| = 1; phase margin = 180 deg + arg L(j 2 pi fc).
#pragma once
#include <complex>

#include "fit.h"

namespace kc {

struct LinearLoop {
    double icp = 0, kvco = 0, n = 0, td = 0;
    double rz = 0, c1 = 0, c2 = 0, rc = 0, cc = 0;  // one half
    LinearLoop() = default;
    LinearLoop(const Fit& fit, double icp_a, double kvco_hz_v, double n, double fref_hz);
    std::complex<double> z(double f_hz) const;          // Z(j 2 pi f), Ohm
    std::complex<double> open_loop(double f_hz) const;  // L(j 2 pi f)
    double bandwidth_hz() const;                        // unity gain (0 if none found 1 kHz..1 GHz)
    double phase_margin_deg() const;
};

}  // namespace kc
