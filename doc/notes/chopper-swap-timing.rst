Chopper swap after the phase-1 transients
=========================================

Both choppers of the first integrator swap once a cycle, in phase 1, when the divide-by-two in
clockgen toggles. Its clock is PHI1E delayed by a chain of ten RC stages, so that the swap comes
after the virtual grounds have settled from the edges that start phase 1 (PHI2E and PHI2 falling,
PHI1E and PHI1 rising, and in the modulator the decision), and early enough for v1 to settle again
long before Cs2 takes it at the end of phase 1.

============================ ===================================================================
Devices                      Function
============================ ===================================================================
xrd1 to xrd10                rppd, 0.5 by 250 um (128 kohm), one per stage
xcd1 to xcd10                cap_cmim, 11.5 by 11.5 um (200 fF), tau 26 ns a stage
xsd1                         sg13g2_nand3_1 on the first ramp, PHI1E and CHOP
xsd3, xsd5, xsd7, xsd9       sg13g2_nand2_1 on the ramp and PHI1E
xsd2 to xsd10, even          sg13g2_nor2_1 on the ramp and PHI1EN (xphi1en, PHI1E inverted)
xdiv                         sg13g2_dfrbp_1 clocked by DIVCLK, the output of xsd10
============================ ===================================================================

While PHI1E is low every stage is held in the state it has at the start of phase 1, so the ramps
return during phase 2 without switching a gate. While CHOP is low the first stage is held as well,
the chain does not move, and the divider is held reset with CHA high and CHB low.

The swap times below come from a transient of clockgen alone, with the chopper_input and
chopper_output cells as the load of CHA to CHBB and the phase loads of bench/clockgen_tr.sp.
Times are taken at half the supply, the swap where the falling chopper phase crosses it. The supply
current is the clock generator's with CHOP high, over four cycles. The ss_cold and ff_hot headers
are those that ``signoff sim signoff/rufsdm.toml ota_ac --corner C`` writes.

=========== ================ ========================= ========================= ==================
Corner      PHI1E after CLK  Swap after PHI1E          Non-overlap of CHA and    Supply current
                             (first cut, now)          CHB (both)                (first cut, now)
=========== ================ ========================= ========================= ==================
tt          30.9 ns          0.7 ns, 215.8 ns          0.43 ns                   0.96 uA, 1.97 uA
ss_cold     39.7 ns          1.2 ns, 290.6 ns          0.60 ns                   0.74 uA, 1.45 uA
ff_hot      24.9 ns          0.5 ns, 179.3 ns          0.36 ns                   1.75 uA, 3.69 uA
=========== ================ ========================= ========================= ==================

With CHOP low the clock generator draws 0.97 uA at tt, against 0.89 uA in the first cut. Of the
1.0 uA added at tt with CHOP high, about 0.6 uA charges the ten 200 fF capacitors and the rest is
the crossbar current of the ten gates. The non-overlap is set by xdela and xdelb, which this change
leaves as they were.

Why the swap waits
------------------

In the first cut the divider was clocked by PHI1E itself. At a swap each input gate (about 1.3 pF)
keeps the voltage of the virtual ground it leaves and is then joined to the other one, so any
difference between VGP and VGN at that moment is pumped from one to the other, in the same sense at
both swaps of a chopper period. The first cut swapped while that difference was still a few hundred
microvolts and depended on the last decision, so its chopped offset followed the phase of the
bitstream to the chopper.

With CHOP low, VGP less VGN, taken against its value 1.9 us into phase 1, decays as below after
PHI1E rises (tt, ss_cold and ff_hot, the two bitstream phases of bench/chop_offset.sp). When
PHI1E rises it is 210 to 370 uV, with the sign of the last decision.

=========== ===================== ===================== ===================== ===================
Corner      100 ns                150 ns                200 ns                300 ns
=========== ===================== ===================== ===================== ===================
tt          1.6 to 2.9 uV         1.3 to 1.4 uV         0.8 to 1.2 uV         0.4 to 0.9 uV
ss_cold     -2.4 to 6.6 uV        -0.1 to 2.8 uV        0.6 to 1.3 uV         0.4 to 0.6 uV
ff_hot      1.4 to 2.5 uV         1.2 to 1.3 uV         0.8 to 1.2 uV         0.5 to 1.0 uV
=========== ===================== ===================== ===================== ===================

The swap is therefore placed at about 200 ns or later at every corner. After it, v1 has to recover
from the output chopper's step (each output node moves by up to v1). With v1 at 0.33 V in
bench/chop_mode.sp, v1 was back within 10 uV of its value at the end of phase 1 270 ns after the
swap at tt, 450 ns at ss_cold and 230 ns at ff_hot, and within 1 uV after 550, 670 and 750 ns.
Phase 1 ends 1.62 to 1.75 us after the swap.

First cut's runs
-----------------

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

A single ramp and its failure
-----------------------------

The delay was first a single RC of 170 to 300 ns into one gate (an inverter, a nor, and at last
a nand with positive feedback from the divider clock). Its swap times were right, but its runs were
not reliable. With the 20 ns step limit of the chopped benches, five of about thirty chopped runs
stopped with 'timestep too small' at node inp, each while the gate that squares the ramp was in
its high-gain region. With a 10 ns limit, bench/chop_mode.sp at ff_hot toggled the divider once with
its clock at 2 mV, within a single 0.2 ns time step, and the two choppers swapped twice in that
cycle. The long ramp crosses the gate's threshold where the step has grown to several
nanoseconds, as in the stops of the modulator deck (design note: run time of the modulator deck).
The chain keeps every ramp as fast as the clock generator's non-overlap ramps. With the chain, the
four cases that had failed ran at the 20 ns limit, none of its runs for this note stopped, and the
runs that saved CHA (bench/chop_mode.sp at the three corners) swapped once every cycle.

Figures
-------

Every figure below is at tt, on the header and cells of the run of
``signoff sim signoff/rufsdm.toml offset --corner tt`` (the extracted ota and switchcap1, the
other cells from their schematics), with circuit/clockgen.sp of the cut named in place of the
clock generator in cells.spice and circuit/chopper.sp appended, because that cells file has no
chopper cells. The mismatch samples use the same header with the kit's mismatch sections and
seeds 1 to 6. Each deck is inlined by ``rufsdm.blocks.deck_text`` and run as ``ngspice -b`` in a
folder that holds the run's .spiceinit. The other bitstream phase is made by inverting the BS
pulse in the inlined deck, so that BS is high in the crossed cycles. The first cut is the same
cells with the clock generator of the committed first cut. Offsets are input-referred.

=============================================== ======================== ========================
Figure                                          First cut                Now
=============================================== ======================== ========================
chop_offset, BS high in the through cycles      -56.0 uV                 -9.0 uV
chop_offset, BS high in the crossed cycles      -18.1 uV                 -9.1 uV
chop_offset with CHOP low, both phases          not run                  -10.0 and -10.0 uV
chop_resolution (20 uV applied)                 -36.2 uV (19.8 uV seen)  10.9 uV (19.9 uV seen)
chop_offset, seeds 1 to 6                       -31.4, -168.5, -268.2,   -50.4, -125.7, -22.8,
                                                -250.0, -229.0, -25.3    18.3, -138.8, -36.1
seeds 1 to 6, mean and one sigma                -162 and 109 uV          -59 and 61 uV
chop_mode, drift with v1 at 0.33 V              -542 uV                  -781 uV
chop_mode, cycles to settle within 5 uV         3                        1
chop_mode, largest v1 after the chop edge       0.3407 V                 0.3378 V
=============================================== ======================== ========================

The mismatch samples of the two cuts are not the same draws, because the chain adds transistors
that take random numbers before the integrator's. Before the bench corrections below, the first
cut's figures were -273 and +188 uV for the two bitstream phases, and -236, -382, -515 and -450 uV
for seeds 1 to 4.

What remains
------------

Leak of v1. A chopper inside the integrator makes it lossy. At each swap the input gates hold the
amplifier's finite-gain input v1/A, which changes sign at the gates while VGP less VGN does not,
so each swap moves about 2 Cin v1/A between the virtual grounds, 2 (Cin/Ci1)/A of v1 a cycle. With
Cin about 1.3 pF and A 1577 (63.95 dB in ota_ac at tt) that is 3.3e-4. bench/chop_mode.sp gives
4.69e-4 of v1 a cycle chopped and 1.40e-4 with CHOP low (each drift less the offset at zero input),
a difference of 3.29e-4. The unchopped part is the usual (Cs1/Ci1)/A of a finite-gain integrator.
The first cut showed only 1.55e-4 above the unchopped leak. Its swap came while the virtual
grounds were still moving, and that difference was not analysed further. The leak places the first
integrator's pole 4.7e-4 inside the unit circle, a DC gain of about 2100, which is far above the
oversampling ratio of 128. The real-number model does not hold this leak, and no modulator run was
made to measure it.

Bitstream phase. With the delayed swap the two bitstream phases differ by 0.04 uV, and the chopped
offset is within 1 uV of the offset with CHOP low. The -9 uV that remains is outside the choppers.
It is the same with CHOP low and is of the size of the charge that switchcap1 leaves each cycle
(design note: first integrator's step at the end of phase 2), whose offset1 and step1 at tt add to
-2.1 uV of v1 a cycle, -10.5 uV at the input. It was not separated further.

Mismatch. The spread of about 60 to 100 uV (one sigma, six samples) is far above the 20 uV budget,
and it comes from the input chopper. The runs below used the single-ramp cut, whose swap is at the
same time, the drift of cycles 3 to 7 and a 10 ns step limit, with mismatch disabled device by
device through the kit's mm_ok instance parameter. With mm_ok set to 0 a device draws no random
number, so the rows with fewer devices draw their own samples. In the rows for both choppers, for
the input chopper and for the 0.3 um switches, the input chopper's four switches draw first and get
the same numbers.

================================================ ===============================================
Mismatch on                                      Offset, seeds 1 to 6, one sigma
================================================ ===============================================
every device                                     95.5 uV (mean -27.5 uV)
both choppers only                               98.7 uV
input chopper only                               99.0 uV
output chopper only                              4.9 uV
every device except the choppers                 18.7 uV
input chopper only, switches 0.3 um wide         91.2 uV (five samples, one run stopped)
================================================ ===============================================

Seed by seed, the input chopper alone gives the offset of both choppers within 5.1 uV. Two more sets
of six, with mismatch on the input chopper only and the 5-cycle drift, had one of the kit's NMOS
mismatch parameters set to zero in a copy of its mismatch library. Without the threshold mismatch
the spread fell to 17.2 uV, and without the length mismatch it stayed at 147 uV. The residual is
therefore the threshold mismatch of the four input-chopper switches. It does not follow the
charge-injection estimate of the plan (about 13 uV at 1 um, growing with the square root of the
switch area). At 0.3 um the switches gave nearly the same offsets as at 1 um (-43.7 against -50.0
uV, 115.9 against 116.3 uV and so on), although their threshold mismatch is 1.8 times larger and
their channel charge 3.3 times smaller. The mechanism that makes a switch's threshold worth about
100 uV at the input is not explained.

Because the residual did not fall with width, a smaller switch is not the remedy. The next runs for
the chopper sizing are a longer switch at the same on-resistance (for example 3.8 by 0.5 um, with
about a quarter of the threshold mismatch of 1 by 0.13 um), and the input chopper with the longer
non-overlap of CHA and CHB that is being made at xdela and xdelb. The second would show whether the
cause is the instant at which each switch opens or closes, which its threshold shifts within a
non-overlap of only 0.36 to 0.60 ns. The switches were not resized here. Without mismatch on the
choppers the rest of the circuit leaves 18.7 uV, close to the budget by itself.

Bench changes
-------------

- The bitstream's falling edge now comes 20 ns after the clock edge, as its rising edge does
  (design note: bitstream edge in the chopped benches). Before this the offset depended on the
  bitstream's phase by about 75 uV with or without chopping.
- CHOP rises at 2.9 us, in phase 2, when the divider clock is low, so that the release from reset
  never meets a clock edge. The first swap is then in cycle 2 for either cut.
- bench/chop_offset.sp and bench/chop_resolution.sp take the drift over one chopper period, cycles
  3 to 5, in place of cycles 3 to 7. On 13 runs of both cuts the drift of cycles 3 to 5 was within
  2.3 uV of that of cycles 3 to 7 of the same run, and a run takes 54 to 64 s at tt against 77 to
  89 s for the longer window with the chain (on a loaded machine). bench/chop_mode.sp raises CHOP a
  cycle earlier and runs 7 cycles in place of 10, and takes about 85 s (97 s before).
- A run stopped by the step control still filled the decks' sample grid with zeros and printed a
  figure. The decks now check the last time point and fail.
- The planted fault tests/faults/chop_output_step.patch still fails bench/chop_resolution.sp by far
  (-6259 uV for 20 uV applied).

Not run
-------

The chopped offset, the resolution and the mismatch samples were run at tt only, on six samples, not
on the thirty of the chopped offset row and not on an extracted integrator1. At ss_cold and ff_hot
only the swap times, the clock generator alone, the virtual-ground settling and bench/chop_mode.sp
were run. There the chop_mode drift was -987 and -493 uV, and cycles 2 and 3 were off their lines by
25 and 5.5 uV at ss_cold and by 8.0 and 5.1 uV at ff_hot. The zero-input offset at those corners was
not run, so their drift is not split into leak and offset. The modulator benches and the CHOP-low
benches of the other cells were not rerun with this clock generator.