Chopper phase non-overlap
=========================

In the first clock generator with chopper phases, each NOR waited for a delayed copy of the other
phase's NOR output, ahead of the inverters that drive CHA, CHAB, CHB and CHBB. The inverter delays
and the line loads were therefore outside the non-overlap, and the gap between the last edge of the
old phase and the first edge of the new one at half supply was 0.36 ns at tt and 0.31 ns at
ff_hot (bench clockgen_tr).

Each delay gate now takes the driven CHA or CHB line, so the new phase waits until the old one has
fallen as loaded. The gap is 0.55 ns at tt, 0.79 ns at ss_cold, 0.87 ns at ss_hot and 0.44 ns at
ff_hot, no instant has both sides conducting at half supply, and the whole swap ends within 2.1 ns
of PHI1E rising. Half supply is the strict point for these switches, because by their thresholds
the input chopper's NMOS at VCMI and the output chopper's halves near VCMO conduct only beyond it.
