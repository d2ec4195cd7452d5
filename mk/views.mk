# mk/views.mk: the integrator's views (views/README.md).
#   make beh-params   views/kc_macro_beh_params.svh, the behavioural model's per-corner times, from kcsim's runs
#                     on the committed fits (scripts/beh-params.sh; the generated file is committed)
#   make beh-test     the behavioural model views/kc_macro_beh.sv against kcsim (tests/views/test_beh.sh, part of
#                     make test; BEH_CORNERS="tt ss ff" for every corner, tt alone by default); last line
#                     "N passed, M failed"

.PHONY: beh-params beh-test

beh-params: $(BUILD)/kcsim
	bash scripts/beh-params.sh $(BUILD)/kcsim views/kc_macro_beh_params.svh

beh-test: $(BUILD)/kcsim
	bash tests/views/test_beh.sh
