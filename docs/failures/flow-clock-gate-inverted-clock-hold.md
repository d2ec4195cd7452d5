# The logic's clock gates: on the inverted clock they cost 669 hold buffers

**Seen:** the flow of 6fb6c33 (kc_icg as gclk = ref | ~en latched while ref is high, in the stock flow the
kit's ICGx1 on an inverter of ref, the gated flops on the gate's rising output edge): the clock tree step
found 423 endpoints with hold violations, the worst -416 ps (u_band's flops), and its repair inserted 714
hold buffers (+6.2% area); the routed layout had 720 hold buffers against 51 before the gates, and the
combinational power from the activity rose to 0.141 mW (0.110 before).

**Cause:** the gated flops' clock went through the inverter, the gate and a tree of its own, about 0.3 to
0.4 ns later than the reference domain's other flops, which launch the gated flops' data (the cycle count,
the sequencer's outputs): every such path became a hold path to repair.

**Fix:** the same edges with the gate on ref itself: gclk = ref & (en latched while ref is low), the
kit's ICGx1 with no inverter, the gated flops on its falling output edge (logic/kc_icg.sv; kcsim's figures
and series unchanged to the byte). The flow of eee9caa: 230 endpoints with hold violations at the clock
tree step, 218 buffers there, 225 hold buffers in the routed layout, combinational power 0.142 mW
(the prefix adders' cells are in it too).
