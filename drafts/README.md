# Drafts

Unverified first drafts of the signal path (splitter, integrator, expander and the
section levels) and of the replica oscillator and calib level, in the SPICE draft
form that `tools/spice_to_xschem.py` imports. None of them is in the library or in
a bench yet, and each stands in `signoff/pending`. The replica draft runs near
89 MHz at code 28 because its delay plus reset is about 2.2 ns against 0.45 ns.
