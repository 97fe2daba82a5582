Input chopper timing
====================

With both choppers on the same phase lines, the chopped offset bench gave 39.5 uV one sigma over 29
mismatch samples at tt (mean -12.9 uV; the thirtieth stopped, see below), against the row's 20 uV,
on the clock generator with the ten-stage divider clock. A switch's threshold was worth far more
than its channel charge, and almost as much for a narrow switch as for a wide one.

Runs
----

Each figure is the offset that bench/chop_offset.sp prints at tt without mismatch, on the header and
cells of ``signoff sim signoff/rufsdm.toml chop_resolution --corner tt``, with the input chopper's
four switches replaced, in a copy of the cells, by the kit's PSP device given the same geometry and
an instance threshold shift (delvto) on one switch. The offset is taken against the same cells
without the shift.

=================================================== =============================================
Case                                                Offset change for +10 mV on one switch (uV)
=================================================== =============================================
through switch (xtp), 0.15 um wide                  -6.20
through switch, 0.3 um                              -6.70
through switch, 0.5 um (the cell's size)            -9.76
crossed switch (xcp), 0.5 um                        -9.85
through switch, 1.0 um                              -14.58
through switch, 0.5 um, input chopper nested        +1.71
=================================================== =============================================

The change does not scale with the switch's area, as the charge-injection estimate of design
review R20 would: a part of about 5 uV for 10 mV stays at any width. Since the kit's threshold
spread grows as the width falls (3.9 mV um over the root of the area), a switch's share of the
offset came out at 13 to 17 uV one sigma from 0.15 to 1 um.

Cause
-----

The output chopper swapped on the same edges. Its switches open and close on the amplifier's
outputs and on v1, and the step reaches the virtual grounds through Ci1 while the input switches
are turning off and on. Current then flows between a virtual ground and an input gate at the
instant that switch opens, and the gate, which is then joined to the other virtual ground, keeps
the charge that has passed. A switch's threshold moves that instant, so the charge moved follows
the threshold and not the switch's size.

Fix
---

The input chopper now takes phases of its own, CHIA and CHIB, nested about the output chopper's:
CHIA falls before the output chopper's through phases leave their rails and rises only after they
have returned, and CHIB the same (circuit/clockgen.sp, xleada and xleadb delay the output chopper's
drivers, xchia and xchib are AND gates of the non-overlap latch's nodes). The input gates float for
about 1.6 ns at tt while the output chopper swaps (lead, output non-overlap and lag), and the
amplifier holds its state. The logical
phases are the same: both choppers are through or crossed in the same cycles.

With the nesting the same +10 mV moved the offset by 1.71 uV, and the nominal offset was -7.89 uV
against -8.54 uV. bench/clockgen_tr.sp prints the nesting from the edges' 10 and 90 % points:
lead 0.26 ns and lag 0.40 ns at tt, 0.23 and 0.33 ns at ff_hot (rows chop_input_lead and
chop_input_lag, at least 0.1 ns).

``signoff sim signoff/rufsdm.toml chop_offset --corner tt`` (30 samples) then gave 20.8 uV one
sigma, mean -10.9 uV, with every sample run to its end. With the divider clock's buffer below, the
same command gave 17.2 uV over 30 samples. The buffer's transistors take random numbers before the
integrator's, so the two sets are different draws of nearly the same circuit, and their difference
shows how far 30 samples scatter.

Stopped runs at the divider's toggle
------------------------------------

One sample of the 39.5 uV set stopped with 'timestep too small' (reported at node inp) 4.151 us into
the run, at the first clocked swap. The saved nodes of that run show the divider clock rising
through 0.13 to 0.41 V at its last steps, from the NOR that squares the last ramp, with the
flip-flop's internal nodes moving. The clock generator now drives the flip-flop's clock through a
sg13g2_buf_2 (xbdiv). The same sample with the buffer ran to its end; the buffer's transistors take
random numbers before the integrator's, so that rerun is not the same draw, and it shows only that
the run completes.

Where the rest comes from
-------------------------

Runs on the cells of the 17.2 uV set, seeds 1 to 8, with every device but one group given the
kit's mm_ok=0 (the standard cells from a copy of the kit's netlist with the same), each deck run as
``ngspice -b`` in a folder with the run's .spiceinit:

========================================================= ==========================================
Mismatch on                                               Offset, one sigma over 8 samples (mean)
========================================================= ==========================================
the input chopper only                                    10.9 uV (-8.9 uV)
switchcap1's four virtual-ground switches only            10.1 uV (-0.1 uV)
the amplifiers only (ota, both integrators)               0.67 uV (-7.8 uV)
every device but the two choppers                         11.8 uV (-12.8 uV)
========================================================= ==========================================

Chopping takes the amplifier's own offset down to under 1 uV. What is left is charge on the
summing nodes: the input chopper's, which the nesting cut but did not remove, and switchcap1's
virtual-ground switches', which lie outside both choppers and are not chopped. The two are of the
same size, so a further cut needs both: a smaller input switch (its share now follows the channel
charge) and smaller or compensated virtual-ground switches, which are drawn in switchcap1 and
set the first integrator's settling. Neither was changed here.
