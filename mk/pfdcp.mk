# mk/pfdcp.mk -- pump / PFD / bias benches (kc_pfd, kc_cp, kc_bias)
# make pump CORNER=tt|ss|ff [PUMP_BENCHES="dc gain sweep"]
#   outputs under build/pump/$(CORNER)/ (results.txt holds the "name = value" figures); the sweep's
#   cross-check reads its integrals with build/meas/kcmeas charge, built first
CORNER ?= tt
PUMP_BENCHES ?= default
PUMP_DEPS := benches/pfdcp/run.sh benches/pfdcp/pump_dc.sp benches/pfdcp/pfdcp_gain.sp \
             benches/pfdcp/pfdcp_q.sp benches/pfdcp/tr_net.sp benches/pfdcp/csel_inj.sp benches/pfdcp/pfdcp_freq.sp \
             circuits/kc_pfd.sp circuits/kc_cp.sp circuits/kc_bias.sp

.PHONY: pump
pump: $(PUMP_DEPS) meas
	sh benches/pfdcp/run.sh $(CORNER) $(PUMP_BENCHES)
