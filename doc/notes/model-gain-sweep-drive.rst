Gain sweep without a drive
==========================

The first gain sweep of the model bench took its incremental gain as the differential output over
the differential virtual-ground voltage in a 10 Hz AC run, but no source in the deck carried an AC
magnitude, so both were zero and ngspice stopped every point with a divide error. The sweep now
drives the reference with 0.5 V of opposite phase on each side, as ota_ac does, because the DAC
plates sit on the reference in the frozen phase 2.
