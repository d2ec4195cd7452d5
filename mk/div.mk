# kc_div block bench: make div CORNER=tt|ss|ff  ->  build/div/$(CORNER)/summary.txt
# One ngspice process at a time (the runner is sequential). The suite at one corner: the
# cover (11..21) and MASH-like sequences with a square clock, the MASH sequence with a sine
# clock, the segmented quantizer's sequences with w4 = 1 (10..15 at 3.2 GHz, 17..22 at 4.8 GHz,
# both contract ends), and (tt, ss) the highest working input frequency for N = 11 and N = 21. The divider's intervals
# are counted by build/meas/kcmeas intervals (so the target builds kcmeas first).
CORNER ?= tt
DIV_OUT := build/div/$(CORNER)

.PHONY: div
div: meas
	@mkdir -p $(DIV_OUT)
	benches/div/run.sh $(CORNER) $(DIV_OUT) suite | tee $(DIV_OUT)/summary.txt
