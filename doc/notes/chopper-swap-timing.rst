Chopper swap in the phase-1 transients
======================================

In the first cut of the chopped first stage, both choppers swap about 30 ns after the rising clock
edge, once the divider has toggled on PHI1E. The virtual grounds are still settling then. PHI2
opens the DAC and CMFB switches about 10 ns after the edge, the bottom plates leave the reference
for the input (design note: first integrator's step at the end of phase 2), and BS moves about
20 ns after the edge, in the benches as in the modulator, where the comparator decides as PHI1
rises. The input chopper opens while VGP and VGN still differ by up to 1.5 mV at tt. Each input
gate (about 1.3 pF) keeps the voltage of one virtual ground and is then joined to the other, so
each swap moves charge between VGP and VGN, and the amount depends on the decision. The chopped
residual then follows the phase of the bitstream to the chopper instead of the mismatch of the
chopper switches, and chopping does not remove it.

Runs
----

Each figure is the input-referred offset that bench/chop_offset.sp prints at tt without mismatch,
from the schematics of the other cells and the extracted ota and switchcap1 unless stated. The
bitstream alternates, with its high cycles either where the choppers are through or where they are
crossed. Every row was run with the first form of the bench, in which the loop nodes were released
after 0.5 us and the drift was taken over cycles 3 to 9. The cells were edited on copies only.

============================================================== ===============
Case                                                           Offset (uV)
============================================================== ===============
CHOP low, choppers held through                                -61
chopped, BS high in the through cycles                         -324
chopped, BS high in the crossed cycles                         +233
chopped, BS high in the through cycles, edge 1 us into phase 1 -55
chopped, schematic ota and switchcap1, both bitstreams         -125 and +81
divider clocked by the fall of PHI2E, both bitstreams          +139 and -508
divider clock delayed by 57 kohm and 3 pF (about 170 ns)       -62 and +0.8
============================================================== ===============

Over 26 cycles of the chopped run with BS high in the through cycles, the drift per chopper period
settled from 139 to 100 uV of v1, while the virtual grounds' common mode relaxed from 0.356 to
0.303 V. The chopped residual therefore also depends on that common mode. The bench now holds CMC
at the gate of the sink replica and releases the loop nodes at 1.5 us, so the common mode peaks at
0.317 V instead of 0.356 V.

bench/chop_mode.sp raises CHOP with v1 at 0.33 V. The chopped drift there is -659 uV at the input,
against -273 uV with v1 at zero in bench/chop_offset.sp, so each swap also moves a charge in
proportion to v1, about 2.3e-4 of v1 a cycle. The output chopper's swap kicks the virtual grounds
through Ci1 by an amount that follows v1, which points to the same mechanism. After the first swap,
v1 took about four cycles to come within 5 uV of its new drift, not one.

Fix
---

The choppers must swap after the phase-1 transients and the decision edge have settled. A divider
clock delayed by about 170 ns after PHI1E took the offset from -324 to -62 uV and from +233 to
+0.8 uV, and v1 still re-settles long before the end of phase 1. circuit/clockgen.sp now clocks the
divider from PHI1E through a 229 kohm rppd and 1 pF cap_cmim ramp into a NAND3 with CHOP and
PHI1E, whose output kicks the ramp through 0.3 pF once it switches; the swap comes 209 to 302 ns
after PHI2E falls over the corners (clockgen_tr in the CI run of ae6fcbd). That single slow ramp
still stopped some chopped runs with 'timestep too small' as the gate switched (design note:
chopped modulator run). In runs outside CI on a clock generator with ten short RC stages in place
of the ramp (branch chop-bench), the two bitstream phases gave -9.0 and -9.1 uV at tt, much of the
first cut's split having come from a bitstream edge that fell while PHI2 was still high, and six
mismatch samples spread 61 uV one sigma, almost all of it from the input chopper's threshold
mismatch.
