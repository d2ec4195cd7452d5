# Behavioural blocks: a development aid, never signed off

Each file here has the ports of the transistor block of the same name in circuits/, and stands in for it
with ideal ngspice elements (B sources, XSPICE gates, a Verilog divider). `make loop-behavioural` closes the
loop on them; `KC_BEHAVIOURAL="ring div"` on `benches/loop/run.sh` swaps only the named blocks, which is
how the transistor loop was brought up one block at a time. No configuration in signoff/ reads this folder.
