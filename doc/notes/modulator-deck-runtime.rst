Run time of the modulator deck
==============================

The transistor modulator bench (200 cycles, one thread) took 1034 to 1062 s a corner in the CI run
of commit 744554d, and on another machine of the same kind it passed its 30-minute limit, so the
main transistor rows passed or failed with the machine. The aim is 600 s a corner in CI.

Where the time went
-------------------

A run of the first 20 cycles at tt with `save all`, on the deck as it was before this change, took
17,709 timepoints and 180 s, about 880 points a cycle. About 640 of them fall within 50 ns after
the two clock edges. There the step is cut by the logic edges of the clock generator, above all
the inverters that square its RC ramps (slow1, slow2, ramp1, ramp2), by the comparator's latch
(its tail node most often), and by the gate-resistance nodes of the PSP transistors. Between edges
the 40 ns step limit sets about 95 points a cycle. Loading the devices took 92 % of the time, so
the time goes with timepoints times transistors.

Trials at tt, in the earlier session on this issue (timepoints over the first 20 cycles, and what
a 200-cycle run did where one was made):

========================================= =========== ==========================================
Deck                                      20 cycles   200 cycles
========================================= =========== ==========================================
as it was (gear, reltol 1e-4, trtol 1)    17,709      ran
reltol 1e-3                               9,233       not run
pin load and trtol 7                      10,168      not run
pin load, reltol 1e-3 and trtol 7         4,902       'timestep too small' at 666 us
pin load alone                            17,713      ran; the pin load costs no timepoints
pin load, reltol 1e-3, step limit 100 ns  stopped     'timestep too small' at 29.3 us
the same with itl4=50, gmin=1e-10 or      stopped     each at the same point
rshunt=1e15
merged, reltol 1e-3 and trtol 7           ..          'timestep too small' at 25.4 us
merged, trtol 7                           ..          'timestep too small' at 718.8 us
merged, tight                             17,925      ran; 79.5 s against 185 s unmerged
merged, chgtol 1e-13                      10,604      59 s against 89.5 s merged alone
chgtol 1e-13 and trtol 2                  ..          'timestep too small' at 545 us
========================================= =========== ==========================================

Every loosened step control stopped sooner or later with 'timestep too small' at node inp. inp
is the first node of the deck that no source fixes, so ngspice names it for a Newton failure of
the whole circuit. A 200-cycle run with chgtol 1e-13 at ss_hot (this issue's final session)
stopped at 710.985 us: a trace from 709 us shows the step growing to 1.8 ns while slow1 ramped
through 0.52 V and sharp1 began to fall, that is while the inverter that squares the phase-1 RC
ramp was in its high-gain region, and then no step down to 5e-20 s converged. Of the loosened
decks tried at every corner, only trtol 1 with a charge floor of 30 fC ran all 200 cycles at each.
Redrawing the clock generator's RC delays as gate chains would remove these slow ramps; it would
change the clock rows' circuit and was not done here.

What the deck does now
----------------------

- The extracted amplifier's fingers are merged before the long run (rufsdm/netlist.py): parallel
  transistors with the same nodes, model and size become one instance with the sum of their
  multipliers and the mean of their junction areas and perimeters, and dummies with all four
  terminals on one node are left out. The extracted ota goes from 95 transistors to about 38.
  Over 20 cycles at tt the merged and unmerged netlists gave the same decisions, with v1 within
  2.7 uV and v2 within 7.7 uV at the phase ends.
- `.options chgtol=3e-14`: the charge floor of the step control goes from 10 to 30 fC. chgtol
  1e-13 was faster (369 to 383 s) but stopped at ss_hot as above, and 3e-14 ran every corner at
  +0.2 V and at -0.35 V.
- The input pins carry 0.4 pF each: 0.25 pF of the kit's analog pad cell (sg13g2_IOPadAnalog,
  from an AC run of its netlist at 0.6 V and 10 kHz) and 0.15 pF of bond pad and routing. This
  models the real pin and does not change the step count.
- The output grid is T/64, so that every phase end is a grid point for the comparison.

Runs of 200 cycles on this machine (8 cores, with four to seven ngspice runs at once):

================================ ======== ======== ======== ========
Deck                             tt       ss_cold  ss_hot   ff_hot
================================ ======== ======== ======== ========
merged, chgtol 3e-14, +0.2 V     465 s    453 s    433 s    460 s
merged, chgtol 3e-14, -0.35 V    451 s    445 s    438 s    452 s
merged, tight tolerances         ..       ..       542 s    ..
================================ ======== ======== ======== ========

In the CI run of commit 0bc6dac, beside the other benches, the bench took 490, 479, 470 and 493 s
(tt, ss_cold, ss_hot, ff_hot), and 453 s at -0.35 V and tt.

Comparison with the reference deck
----------------------------------

`make deck-compare` runs the bench's deck and its reference side by side on the header and cells
of one sign-off corner: the reference has no deck options and no merged transistors, and so steps
as the other benches do. It compares the bitstream decision by decision and v1 and v2 at the end
of each of the 400 phases, up to the first differing decision.

Run at tt and +0.2 V on commit 0bc6dac, after `signoff sim signoff/rufsdm.toml modulator --corner
tt`:

============================= ========================
Figure                        Value
============================= ========================
reference run time            870 s
bench deck run time           468 s
decisions that differ         0 of 200
largest v1 difference         47.7 uV
largest v2 difference         788 uV
bitstream mean, both          0.4000
============================= ========================

The v1 and v2 differences are those of the step control alone. For scale, the first integrator's
thermal noise at tt (15.2 uV in band, which transient runs do not simulate) moves v1 by about
34 uV rms every cycle: a1 times 15.2 uV times the square root of the oversampling ratio. A first comparison with
chgtol 1e-13 gave 6 differing decisions from cycle 174, v1 within
78.7 uV and v2 within 1.8 mV before it, with the same mean. In the earlier session, 200 cycles of
the deck as it was against the same deck with the pin load gave no differing decision, v1 within
11 uV and v2 within 314 uV.

Further comparisons
-------------------

The first comparison changed the merge and the charge floor together, at one corner and one
input. Four more were made on the header and cells of a sign-off run, each over all 200 cycles.
The ss_hot and ff_hot runs at +0.2 V were made beside the CI run of commit 3b71f5e, on another
machine of the same kind, with the review of that change. The other two come from `python3 -m
rufsdm.modulator --compare` with the code of commit b211a2b, on the folder of `signoff sim
signoff/rufsdm.toml modulator --corner tt`, the second with `--merge-alone` (`make deck-compare LEVEL=-0.35` and
`make deck-compare MERGE_ALONE=1` run the same). In the merge-alone run both decks drop the
options, so only the merge differs.

========================== ========= ========== ========= ========= =============
Comparison                 Differing v1 largest v2        Mean,     Timepoints,
                           decisions            largest   both      reference and
                                                                    bench
========================== ========= ========== ========= ========= =============
ss_hot, +0.2 V             0 of 200  31 uV      379 uV    0.3889    not recorded
ff_hot, +0.2 V             0 of 200  19 uV      616 uV    0.3889    not recorded
tt, -0.35 V                0 of 200  86.3 uV    203 uV    -0.7000   232,582 and
                                                                    181,880
tt, +0.2 V, merge alone    0 of 200  35.1 uV    1130 uV   0.4000    237,807 and
                                                                    240,069
========================== ========= ========== ========= ========= =============

The merge alone leaves the number of timepoints as it was, and the charge floor takes out about a
fifth of them. The merge cuts the time of each point instead: the two tt runs of the merge alone
took 1570 s unmerged and 1089 s merged. Those runs shared the machine with up to twelve other
jobs, so their seconds are about twice what the same decks take on a quiet machine. No comparison
gave a differing decision, and v1 stayed within 86.3 uV at every phase end, about 2.5 times the
first integrator's thermal noise per cycle.
