# ---- the fractional-spur set's sign-off bench (benches/spurs/run.sh; docs/spurs.md "The sign-off's set")
#   make spurs-bench CORNER=tt|ss|ff   the bench by hand in build/spurs-bench/CORNER: its own fit (benches/model/fit.sh
#                                      ... spur, scripts/header.sh and circuits/), the short records of every word,
#                                      the long ones kcsim --spur-select picks; prints frac_spur_dbc, frac_spur_sq_dbc
#                                      and their companions (about 10 CPU-minutes at tt; KC_SPUR_JOBS processes, 3)
#   make spurs-bench-test              tests/model/test_spurs_bench.sh: the bench around a made-up kcsim (known
#                                      answers, the selection's rounds, failures), last line "N passed, M failed"
# (make spurs, the full set at every word's 2^21 periods, stays in the top Makefile: scripts/spurs.sh)
.PHONY: spurs-bench spurs-bench-test
spurs-bench: build/kcsim build/meas/kcmeas
	bash benches/spurs/run.sh $(CORNER)

spurs-bench-test: build/kcsim
	bash tests/model/test_spurs_bench.sh build/kcsim
