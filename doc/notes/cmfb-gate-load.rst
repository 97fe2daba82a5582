CMFB sinks slowed the rail start
================================

Taking the CMFB sinks to 8 um length (64 um2 each) put about 1 pF of gate capacitance on CMC
against 194 fF of sense capacitance. The sense division and the refresh step shrank by that
ratio, and after a high-rail start the first integrator's input common mode was still 26 to 30 mV
from VCMI after 20 cycles (cmfb_start, all four corners, limit 20 mV). A run with the old pair and
the new sinks gave the same miss, and one with the new pair and the old sinks did not, so the pair
was not the cause.

The sense capacitors went from 97 fF to 250 fF and the refresh capacitors from 218 fF to 560 fF,
which restores the ratio to the gate load. The high-rail error is then 14.0 to 19.0 mV (ff_hot
worst) and the heavier output load raised the first integrator's margin by about 2 degrees.
