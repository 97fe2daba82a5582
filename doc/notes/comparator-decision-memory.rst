Comparator decision memory
==========================

The comparator_offset bench searches the flip point after a forced decision of each sign. Without
mismatch it found the flip at -0.56 mV after a -1 decision and at +0.56 mV after a +1 decision
(tt), so an input of up to about 0.5 mV of the same sign as the last decision is decided the other
way. comparator_tr never presents a small input of the same sign as the decision before it, which
is why its 0.1 mV decisions passed. The bench prints the memory as hysteresis_mv (-1.1 mV), and the
model is to take it with the offset. Referred to the modulator input it is divided by the gain of
both integrators, so the circuit is left as it is.
