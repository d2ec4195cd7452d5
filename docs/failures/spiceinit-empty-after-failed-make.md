# make loop on a clean clone ran every deck without the kit's models after a failed first try

**Seen:** on a clean clone, `make build && make loop CORNER=ss` in an environment without PDK_ROOT stopped at the
start-up file (scripts/spiceinit.sh: "PDK_ROOT must point at the process kits"), as it should; run again with
PDK_ROOT set, the loop bench's fit and band search ran (the fit writes its own start-up file) but every preset
deck failed its operating point with "Unknown model type bsimcmg_va" for each kick, and the bench stopped with "no
kick gave the first preset run an operating point".

**Cause:** the Makefile's rule wrote build/spice/.spiceinit by shell redirection, so the failed first run left
an empty file, which make then took as up to date; the benches by hand checked only that it existed.

**Fix:** the rule writes a part file and moves it into place only when scripts/spiceinit.sh succeeds (a failure
removes the part file); the loop, oscillator, duty and pump benches by hand and make wire2x refuse an empty
start-up file. Checked by hand: without PDK_ROOT `make spiceinit` exits non-zero and leaves no file; with it,
the 110-byte file. Under the sign-off command nothing changes (the command writes its own start-up file).
