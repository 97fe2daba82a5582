Rail start without an operating point
=====================================

cmfb_start held the loop nodes at a rail through ideal switches and first solved an operating point
with them closed. At ss_cold that operating point of the high-rail start converged only after gmin
and source stepping had failed and ngspice had fallen back to a transient operating point, so the
start state was assumed rather than shown, and each switch stayed across its node as 1e12 ohm.

The bench now starts with uic from .ic values: the ten loop nodes at the rail, the supply, inputs,
references, VCMO and VCMI with the inner plates of their decoupling capacitors, the clock generator
between phases with its delay capacitors empty, and the comparator reset with BS low. The loop
nodes are held for 0.5 us by currents scaled by a control voltage, which are exactly zero after
release, while the bias starts. A kit capacitor's inner plate lies behind its series resistor and
keeps 0 V under uic, so a high-rail start jumps by some hundreds of mV at the first point until the
hold recharges those plates within a nanosecond. The start is therefore judged at 0.51 us, the
first instant with no hold. The rows cmfb_start_rail_low and cmfb_start_rail_high allow 50 mV
there. At every corner the log shows no gmin, source stepping or transient operating point, the
start lies within 26 mV of the rail, and the errors after 20 cycles match those of the switched bench
(bench cmfb_start).
