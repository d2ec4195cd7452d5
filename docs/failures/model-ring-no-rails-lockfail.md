# The logic bench's first lock-failure case locked: the model's ring has no rails

**Seen (the register block's lock-failure case, issue "A clock for a real clock tree", repair 4):** a case meant
never to lock, word 19.2 with the band forced to 0 (band_ovr_en, the slowest band, which reaches well under
4.8 GHz in the window 0.28..0.42 V), locked in the model with vc_lock_v = 0.958 V, above the 0.7 V supply.

**Cause:** the model's ring (the fit's band curves) is extrapolated beyond the control window and nothing
bounds the filter's voltage at the supply, so any band reaches any word at some control voltage.

**Fix (of the case, not the model):** the lock-failure case is made by the lock detector: lockk_lg 15 asks for
32768 good periods in a row, longer than CLOSE's 4096-period window, with tries 2; the sequencer gives up at
the counts' own time (37.14 us plus the synchronisers). The model's missing rails are noted in model/README.md
("The register block's checks"); whether a band that truly cannot reach its word is caught by the transistor
loop is not checked here.
