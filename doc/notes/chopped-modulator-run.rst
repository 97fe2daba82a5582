Chopped modulator run
=====================

The first chopped transistor run of the modulator bench at tt, with the bench's 40 ns step limit and
its charge floor of 30 fC, stopped at 66.6 us with 'timestep too small', about 220 ns into phase 1
of cycle 17, where the choppers swap. Its chopper position, read in phase 2 of every cycle, ran
through, crossed, through, crossed, crossed, crossed, through, crossed, crossed, through and so on:
from cycle 4 the divider missed every third toggle. The same deck with either form of the delayed
divider clock (a NOR squaring the ramp, and the NAND with a positive-feedback kick that
circuit/clockgen.sp now has) stopped at the same point.

Runs of the first 26 cycles of the same deck, on its header and cells:

============================================  =========================================  =========
Set-up                                        chopper position by cycle                  result
============================================  =========================================  =========
40 ns, chgtol 30 fC, gmin 1e-15               same as the full run                       stopped
                                                                                         at 66.6 us
20 ns, chgtol 30 fC                           toggles every cycle from cycle 6           ran through
============================================  =========================================  =========

Cause and fix
-------------

The 40 ns limit lets the step grow across the divider clock's slow ramp, and the flip-flop's own
small nodes are then not resolved, so it misses toggles. The chopped run takes a 20 ns limit
(bench/modulator.sp takes the limit from rufsdm/modulator.py, 40 ns unchopped and 20 ns chopped).
In the first six cycles, while the bias and the clock generator start with the supply, the
divider's position is irregular in that run too; the agreement and state rows start at cycle 21.

Third attempt
-------------

With ngspice's own charge floor and the 20 ns limit the chopped run had not stopped after 21
minutes on a lightly loaded machine, so the bench took that set-up and gave the run a limit of its
own. In the clean-clone CI run of ae6fcbd the run stopped itself after 2100 s at tt, beside the two
unchopped runs, which took 1714 and 1674 s, and the chopped rows of the modulator bench got no
value. The divider clock's single slow ramp is the common factor of these stops and of those in the
short chopped decks. On branch chop-bench, not yet on main, the divider is clocked through ten short
RC stages like the clock generator's own delays; the short decks that had stopped ran to their end
there. The chopped modulator run has not been tried with it.
