# benches/osc/window.sh: the oscillator's design constants, written once and sourced by every script that
# needs them (benches/osc/run.sh, benches/osc/table.sh, scripts/plot_tuning.sh, the model's fit bench).
#
# The control window: 0.28 to 0.42 V, the project's design constant from the issue "Analog margins" on:
# the loop filter's voltage range inside which the loop locks at every corner and word, and inside which
# pump up/down and DAC source/sink must match (it replaced 0.20 .. 0.50 V, the cascoded pump's whole
# compliance). The band rows (fmin at band 0 and the window's low end, fmax at band 15 and its high end, the
# worst adjacent overlap) are judged over this window only.
OSC_VLO=0.28
OSC_VHI=0.42
# The control voltages of the full mode (tuning curves and Kvco) and of the model's fit (ring table, pump
# and DAC voltages): the window's ends, its centre and the two quarter points. Kvco is printed at the centre.
OSC_VFULL="0.28 0.315 0.35 0.385 0.42"
OSC_VMID=0.35
# The band sweep inside one transient (benches/osc/table.sh): each band holds for OSC_SLOT rising edges of
# the buffer's output; after a band change the first OSC_SETTLE periods are dropped and the next
# OSC_CYCLES periods are counted (OSC_SETTLE + OSC_CYCLES + 1 edges must fit in a slot).
# (Each may be set from the environment: the model's fit bench runs a shorter sweep, benches/model/fit.sh.)
OSC_SLOT=${OSC_SLOT:-13}
OSC_SETTLE=${OSC_SETTLE:-3}
OSC_CYCLES=${OSC_CYCLES:-8}
# Time step: each sweep's maximum step gives its fastest band (band 15) OSC_STEP_POINTS points a cycle, from a
# probe of band 15 run at OSC_TMAX_PS (ps); at least OSC_MIN_POINTS are checked on the written time axis.
OSC_TMAX_PS=${OSC_TMAX_PS:-2}
OSC_STEP_POINTS=${OSC_STEP_POINTS:-55}
OSC_MIN_POINTS=50
