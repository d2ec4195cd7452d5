// model/pump.cpp: pump currents from the fit (pump.h).
#include "pump.h"

namespace kc {

Pump::Pump(const Fit& fit) : up_(fit.cp_vc_v, fit.cp_iup_ua), dn_(fit.cp_vc_v, fit.cp_idn_ua) {}

}  // namespace kc
