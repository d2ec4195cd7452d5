# The whole-loop bench (benches/loop); its targets loop and loop-behavioural are in the top Makefile.
