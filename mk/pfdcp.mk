# mk/pfdcp.mk -- pump / PFD / bias benches (kc_pfd, kc_cp, kc_bias)
# make pump CORNER=tt|ss|ff [PUMP_BENCHES="dc gain sweep"]
#   outputs under build/pump/$(CORNER)/ (results.txt holds the "name = value" figures); the sweep's
#   cross-check reads its integrals with build/meas/kcmeas charge, built first
CORNER ?= tt
PUMP_BENCHES ?= default
PUMP_DEPS := benches/pfdcp/run.sh benches/pfdcp/ls.sh benches/pfdcp/pump_dc.sp benches/pfdcp/pfdcp_gain.sp \
             benches/pfdcp/pfdcp_q.sp benches/pfdcp/tr_net.sp benches/pfdcp/csel_inj.sp benches/pfdcp/pfdcp_freq.sp \
             circuits/kc_pfd.sp circuits/kc_cp.sp circuits/kc_bias.sp

.PHONY: pump
pump: $(PUMP_DEPS) meas
	sh benches/pfdcp/run.sh $(CORNER) $(PUMP_BENCHES)

# make pump-mc CORNER=tt|ss|ff: the pump mismatch bench (benches/pump/run.sh, the sign-off row spe_pump):
#   kc_pfd + kc_cp + kc_bias over 20 fixed seeds of delvtrand; figures in build/pump-mc/$(CORNER)/figures.txt
#   (KC_PUMP_SEEDS, KC_WIRESCALE, KC_JOBS from the environment)
PUMP_MC_DEPS := benches/pump/run.sh benches/pump/sat_deck.sh scripts/mismatch-draws.sh circuits/kc_pfd.sp circuits/kc_cp.sp \
                circuits/kc_bias.sp circuits/kc_dac.sp circuits/kc_cmp.sp

.PHONY: pump-mc
pump-mc: $(PUMP_MC_DEPS) meas spiceinit
	bash benches/pump/run.sh $(CORNER)

# make sat-deck-test: the tests of the pump bench's DC deck of saturation margins (tests/pump/test_sat_deck.sh:
#   the deck's points, cases and signs on the project's circuits, inputs that must fail); part of make test
.PHONY: sat-deck-test
sat-deck-test:
	bash tests/pump/test_sat_deck.sh

# make pfdcp-ls-test: the tests of the low-spur check's figures (benches/pfdcp/ls.sh, ls_figures: known lines through
#   kcmeas qlin, the worst width in both orders, inputs that must fail; tests/pfdcp/test_ls_figures.sh); part of make test
.PHONY: pfdcp-ls-test
pfdcp-ls-test:
	bash tests/pfdcp/test_ls_figures.sh
