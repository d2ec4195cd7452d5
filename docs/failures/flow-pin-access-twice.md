# The logic's stock flow computed the pin access twice

**Seen:** in the first run of the stock OpenROAD flow on kc_logic (asap7, 2 threads) the global route
step (5_1_grt) spent 4 min 25 s of CPU in pin_access ("Took 136 seconds: pin_access"), and the detailed
route step (5_2_route) then spent 4 min 32 s on its own pin access of the same 210 unique instances, 3233
groups: about 9 CPU-minutes, the largest single item of the run.

**Cause:** the stock flow calls pin_access in the global route step, before global_route and before that
step's repairs move and add cells; the detailed router does not reuse the result and computes the pin
access again on the final placement (a detailed_route with -no_pin_access on the global route's database
started routing, but on access points computed before the repairs).

**Fix:** flow/pre_grt.tcl, the flow's PRE_GLOBAL_ROUTE_TCL hook, replaces pin_access with a no-op for
that step only, so the global router takes the pins from their shapes (as the stock flow did before it
called pin_access there) and the detailed router computes the pin access once, on the placement it
routes. The global route step then took 41 CPU-seconds (331 before, together with the fix of the note
"The logic's stock flow: the slow corner missed setup by 0.67 ns with divo at 1 GHz"). The detailed
router's own pin access, 4 min 17 s of CPU, remains.
