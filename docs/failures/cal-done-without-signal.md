# cal_done claimed a calibrated DAC when the modulator gave the calibration nothing to measure

**Seen (the design review, kcsim on the committed fits):** at integer words (16.0, 15.0, 13.0, 19.0) every run
raised cal_done at about 12.3 us with cal_fail low while the trim random-walked to 0..31 by seed (true error 2 to
25%); with cancellation off and the calibration on, the trim ran to 31, cal_done rose at 12.29 us and a false
cal_fail at 45 us.

**Cause:** with an integer word the modulator's error E is zero, so the halves' difference holds only the
comparator's noise and every decision is a coin flip; with cancellation off the DAC gives no charge, so the
difference is the pump's |E| charge alone and every decision says "DAC too weak". cal_done meant only "the
search's four windows have ended".

**Fix (logic/kc_gaincal.sv, kc_requant.sv, kc_divmon.sv, kc_logic.sv, kc_seq.sv):** the divider domain counts
the edges whose |E| >= 1/8 VCO period (an 8-bit Gray count, synchronised into the reference domain); a window with
fewer than M/4 of them, or any window with cancellation off, moves nothing, advances neither the search nor
tracking, and shows state 9 (CAL_HOLD) until a window with signal. cal_done now means the balance is bracketed
(two opposite decisive +-1 decisions, or a hold in a window long enough to have seen a step, or a passed reach
test at trim 0). The logic bench's cases int-16.0, int-15.0, int-13.0, int-19.0 and cancel-off check it.
