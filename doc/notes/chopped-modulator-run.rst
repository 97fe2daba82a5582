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
small nodes are then not resolved, so it misses toggles. The chopped run then took a 20 ns limit,
and over the whole 200 cycles it still stopped at a swap, later than at 40 ns. In the first six cycles, while the bias and the clock generator start with the supply, the
divider's position is irregular in that run too; the agreement and state rows start at cycle 21.

Second attempt
--------------

With ngspice's own charge floor and the 20 ns limit the chopped run had not stopped after 21
minutes on a lightly loaded machine, so the bench took that set-up and gave the run a limit of its
own. In the clean-clone CI run of ae6fcbd the run stopped itself after 2100 s at tt, beside the two
unchopped runs, which took 1714 and 1674 s, and the chopped rows of the modulator bench got no
value. The divider clock's single slow ramp is the common factor of these stops and of those in the
short chopped decks.

Third attempt
-------------

The divider is now clocked through ten RC stages of 26 ns and a buffer, and the input chopper's
phases are nested about the output chopper's (design notes: chopper swap after the phase-1
transients, input chopper timing). The full deck at tt, with the deck's options and a 20 ns limit,
ran to its end by hand on the cells of ``signoff sim signoff/rufsdm.toml modulator --corner tt``
with this clock generator: bitstream mean 0.400 at +0.2 V, the choppers swapping every cycle from
the first, 358,440 time points and 1,243,666 iterations in 2501 s, against 187,426 and 635,900 for
the unchopped run of the same bench (1.96 times the iterations).

Runs of the first 25 cycles of the same deck show where the steps go:

================================================================  ==========  ==========  =========
Set-up                                                            timepoints  iterations  ratio
================================================================  ==========  ==========  =========
CHOP low, 40 ns                                                   23,836      80,935      1
CHOP low, 20 ns                                                   25,756      84,590      1.05
chopped, 20 ns                                                    45,091      157,106     1.94
chopped, 40 ns                                                    43,297      154,114     1.90
chopped, 20 ns, divider clock from an ideal pulse source          36,035      120,738     1.49
chopped, 40 ns, divider clock from an ideal pulse source          34,245      117,315     1.45
chopped, 40 ns, four stages of 65 ns in place of ten              stopped at 51.0 us
chopped, 40 ns, two stages of 130 ns                              stopped at 43.2 us
================================================================  ==========  ==========  =========

The step limit costs little, and every chopped run above toggled the choppers once a cycle. The
swap itself (the output chopper's step on v1 and its settling) adds about 45 % to the iterations
even with an ideal divider clock, and the ten stages about as much again. Fewer, slower stages
stopped with 'timestep too small' at a swap, as the single ramp had. The chopped run therefore takes
the same 40 ns limit and options as the unchopped runs, and its iterations stay about 1.9 times
theirs, above the chop_modulator_iterations bar of 1.3, which stays on signoff/pending with this
figure. The full deck at 40 ns ran by hand in 2746 s beside a faults run, with 343,269 time
points and 1,220,892 iterations (1.92 times), mean 0.400, the choppers swapping every cycle. Its
own time limit is 3600 s and the bench's 66 minutes.

In the clean-clone CI run of 7c16064 the chopped run stopped itself at 3600 s, while the unchopped
runs beside it took 2636 to 2723 s (1714 s in the run of ae6fcbd), so its rows got no value there.

The bench's own comparisons, applied by hand to the run above with the parameters, ripple and
residual offset of that CI run's tt folder, gave a mean 0.400 against the model's 0.389 (0.011, bar
0.025), and from the state at cycle 20 a largest v1 difference of 1922 uV and v2 difference of
12.2 mV over 46 cycles with 4 differing decisions, against the bars of 250 uV and 5 mV; the flip
row gave 0. The unchopped run of the same CI run gave 10.1 uV and 0.70 mV. The chopped model
therefore does not yet follow the transistors from cycle to cycle. In the first segment, from
cycle 20, the decisions agree for 26 cycles while the transistor's v1 falls behind the model's by
about 40 to 50 uV a cycle whenever v1 is near +0.1 to +0.2 V, and hardly at all near zero, about
4e-4 of v1 a cycle more leak than the model holds. A least-squares fit of the difference's growth
over cycles 21 to 45 gives 4.8e-4 of v1 a cycle and 0.6 uV of constant. The model's leak through
the input gates, 2 parasitic1 times the amplifier's input error with parasitic1 = 0.2, gives about
2.5e-4, so the transistors leak about 7e-4 of v1 a cycle at each swap in the modulator, against
3.3e-4 above the unchopped leak in bench/chop_mode.sp, where v1 is held at 0.33 V and does not move
from cycle to cycle. A likely cause, not yet checked, is that the amplifier's input has not settled
at the swap in the modulator, where v1 moves by tens of millivolts every phase 2. The settling of
VGP less VGN before the swap was measured only in the chopped offset deck, with v1 near zero.
