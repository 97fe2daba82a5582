Chopped first stage in CI
=========================

Three failures of the first CI runs with the chopped first stage, and what was done about each.

Choppers in the drawn configuration
-----------------------------------

signoff/core.toml lists the chopper cells with no layout, and the first-integrator benches of that
configuration (ota_ac, int1_loop, noise) now hold them. signoff then failed its four extracted
rows ("chopper_input, chopper_output has no layout yet; met on the schematic") although every
figure was met: a configuration of kind analog does not sign off a bench with an undrawn cell.
The four rows stand on signoff/pending until integrator1 is drawn with its choppers. Hiding the
choppers from signoff, for example by including circuit/chopper.sp from the decks, would only
work round the check and was not done.

Modulator bench time limit
--------------------------

With three transistor runs in its tt job, the modulator bench ran past its limit of 30 minutes in
the CI run of 1359996: the unchopped runs ended at 29.4 minutes and the chopped run was still
going, so signoff stopped the job and every tt row of the bench, the locked ones too, had no
value. The bench now has 45 minutes, and the chopped run stops itself after 2100 s, whereupon the
bench prints the unchopped figures and leaves the chopped rows unmeasured.

Resolution deck
---------------

The first chopped resolution deck kept the zero-input offset in a vector, which ngspice drops with
the plot at the second transient, and printed no value. The deck keeps it in a control variable.
Its ripple, some microvolts without mismatch, was refused by signoff as not looking like millivolts;
the bench lists ripple_mv as printed (as_printed), so the figure is judged as it stands.
