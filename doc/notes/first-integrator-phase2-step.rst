First integrator's step at the end of phase 2
=============================================

Restarted from the transistor state at cycle 20, the model drifted away from the transistors on v1
(design review R32). From the end of phase 2 to the phase 1 that follows, the circuit's v1 moves by
some tens of microvolts, by an amount that depends on the decision used in that phase 2, and the
model's v1 did not move. The model's single a1 for input and reference took up part of it, because
the steps of bench/model_settling.sp moved the input and the decision together.

The settling run and its fit
----------------------------

bench/model_settling.sp runs 28 cycles. Over cycles 20 to 27 the input is +0.25, +0.25, -0.25,
-0.25, -0.25, -0.25, +0.25 and +0.25 V (and stays at +0.25 V), and the decision forced through the
``bs`` source is -1, +1, -1, +1, -1, +1, +1 and -1. The first 20 cycles let the amplifiers' input
common mode settle (design note: common mode of the settling bench). Input, decision and a constant are orthogonal
over the eight cycles, and so are the next cycle's input, the decision and a constant. v1 stays
within 0.15 V and v2 within 0.1 V of zero. The run takes about 240 s at tt on one thread.

``rufsdm.blocks.settling`` reads v1 and v2 held in phase 1 (1.85 us into the cycle) and at the end
of phase 2 (5 ns before PHI2E falls), and fits by least squares:

- over phase 2, as charge through the amplifier tables in the model's own equation
  v' + (1 + a + cp) e(v') = v + (1 + cp) e(v) + q:
  q = a1 x - r1 Vref y + offset1 for v1, and q = a2 v1 - b2 Vref y + offset2 for v2, with v1 as held
  in that phase 1;
- from the end of phase 2 to the next phase 1: step1 + step1_y y + step1_x x' for v1, where x' is
  the input that this phase 1 samples, and step2 + step2_y y for v2.

A fit stops with BlockError when its columns, scaled to unit length, have a condition number of 10 or
more, or when it has no more steps than unknowns; the former pattern, with the input opposite to
the decision in every step cycle, has an infinite condition number. The gain correction is made by
the model's equation itself, so it applies to a1, r1, a2, b2 and both offsets alike, and the
a v/A term that the model adds through its tables is not counted twice. The former correction,
1 + (1 + a + cp)/A on a1, a2 and b2 alone, is gone. The summary also prints a2_bare and b2_bare,
fitted on the bare steps as a fit of the loop's own trajectory gives them.

At tt, on the extracted switchcap1 and ota, with the step cycles at 4 to 11 as the bench first had
them (the diagnostic runs below used the same bench):

================= ================ ================= ================
First integrator  Value            Second integrator Value
================= ================ ================= ================
a1                0.199623         a2                0.248839
r1                0.199621         b2                0.099339
offset1           -24.9 uV         offset2           9.9 uV
step1             22.8 uV          step2             -0.6 uV
step1_y           43.7 uV          step2_y           13.0 uV
step1_x           -63.8 uV/V
rms residual      0.7 and 0.8 uV   rms residual      2.2 and 1.7 uV
================= ================ ================= ================

With the step cycles at 20 to 27 the same corner gives a1 0.199619, r1 0.199618, offset1
-25.5 uV, step1 25.3 uV, step1_y 45.3 uV, step1_x -66.2 uV/V, a2 0.248798, b2 0.099333, offset2
3.1 uV, step2 -0.8 uV and step2_y 16.9 uV, with step residuals of 0.06 uV rms.

a1 and r1 agree within 2e-6. The input and the reference share Cs1 and the same couplings, so what
the single a1 missed was the step, not a difference of coefficients. Without the x' term the step
fit leaves 16.0 uV rms, against 0.8 uV with it; because the pattern keeps x' orthogonal to the
decision, step1 and step1_y come out the same either way.

Cause
-----

When phase 2 ends, PHI2E falls and opens xtp2 and xtn2, PHI2 falls about 9 ns later and opens the
DAC switches, and phase 1 begins: PHI1E puts the Cs1 top plates at VCMI, and PHI1 puts the bottom
plates on the input. The amplifier keeps VGP and VGN as virtual grounds through Ci1 throughout, so
any charge that reaches them in this interval stays on Ci1 and moves v1. Three charges do.

1. Coupling of the bottom-plate wires to the virtual grounds. In the drawn switchcap1 each Cs1
   bottom-plate wire couples 0.378 fF to the virtual ground of its own side (bp to VGP, bn to VGN),
   and 0.059 and 0.030 fF crosswise. When phase 1 starts, the bottom plates go from the reference
   that the decision chose to the input: the differential plate voltage goes from 0.5 y to x'. That
   moves v1 by about 66e-6 (0.5 y - x') V, which is 33 uV of step1_y and all of step1_x. The
   opposite move when phase 2 starts falls within phase 2 and adds the same 6.6e-5 to a1 and to r1,
   so over a whole cycle the decision part cancels and the input part is 6.6e-5 (x - x').
2. Unequal coupling of PHI2E. PHI2E couples 0.135 fF to VGP and 0.020 fF to VGN. Its fall moves v1
   by 0.115 fF times VDD over Ci1, +27 uV at tt (most of step1), and its rise at the start of phase 2
   by the same amount the other way (most of offset1). The two cancel over a cycle.
3. Charge injection of xtp2 and xtn2. When PHI2E falls, each switch's channel charge divides between
   the virtual ground and the Cs1 top plate, whose bottom plate is still held by a DAC switch. That
   path is a 4 um NMOS to REFN on one side against a 4 um PMOS and a 1 um NMOS to REFP on the other,
   and the sides swap with the decision, so the division, and with it the differential charge,
   changes sign with y. On the schematic switchcap1 this is the whole of step1_y (23.8 uV at tt),
   and it vanishes when either xtp2 and xtn2 or the DAC switches are ideal. On the extracted cell,
   with its wiring, it is 10.5 uV at tt. It grows with transistor speed.

The second integrator's step2_y (13.0 uV at tt) is the same injection of switchcap2's xtp2 and xtn2:
with those two ideal it is -0.65 uV. No change to switchcap1 moved it.

The runs
--------

Each run is bench/model_settling.sp on the header and cells that
``signoff sim signoff/rufsdm.toml model --corner tt --out DIR`` writes (DIR/spec/model/tt/header.spice
and cells.spice), with one change made in a copy of cells.spice::

    python3 -c "from rufsdm import blocks; open('RUN/deck.sp', 'w').write(blocks.deck_text(
        'bench/model_settling.sp', 'HEADER', 'CELLS'))"
    cp DIR/spice/.spiceinit RUN/ && cd RUN && ngspice -b deck.sp

and ``rufsdm.blocks.settling('RUN/settling.txt', vdd, tables)``, with the tables that
``blocks.input_table`` gives from DIR/spec/model/tt/model_gain1.log and model_gain2.log. An ideal
switch is an ngspice ``sw`` element on the switch's gate line, 500 ohm on, no charge. Steps in uV,
step1_x in uV/V, at tt:

=============== ====================================================== ======= ===== ======= =======
Run             Change                                                 offset1 step1 step1_y step1_x
=============== ====================================================== ======= ===== ======= =======
base            none (extracted switchcap1)                            -24.9   22.8  43.7    -63.8
idealtp2        xtp2 and xtn2 ideal                                    -24.6   21.4  34.7    -64.5
idealdac        each DAC transmission gate one ideal switch            -24.9   22.6  33.2    -65.0
nophi2e         the PHI2E couplings to VGP and VGN removed             2.9     -4.4  43.6    -63.8
nobcouple       the four bottom-plate couplings to VGP and VGN removed -25.0   22.8  10.5    2.5
allideal        all four changes above, and the top plates' wiring     -0.9    -1.5  -0.2    -0.1
                couplings to VGP and VGN removed
schematic       circuit/switchcap1.sp in place of the extracted cell   0.9     -0.2  23.8    1.7
sch_idealtp2    schematic, xtp2 and xtn2 ideal                         0.9     -0.2  -0.1    0.0
sch_idealdac    schematic, DAC switches ideal                          1.1     -0.5  -0.3    -0.6
sc2_idealtp2    switchcap2's xtp2 and xtn2 ideal (step2_y -0.65 uV)    -25.0   22.8  43.6    -63.9
=============== ====================================================== ======= ===== ======= =======

At the other corners, with the headers of ``signoff sim signoff/rufsdm.toml clockgen_tr --corner
C`` and the same cells (the tt amplifier tables, which move a1 and r1 slightly and no step):

=========== =============================== ================================= =======
Corner      base                            nobcouple                         step2_y
=========== =============================== ================================= =======
ss_cold     18.9 + 29.8 y, -52.6 uV/V x'    18.9 - 0.4 y, 7.8 uV/V x'         0.2
tt          22.8 + 43.7 y, -63.8 uV/V x'    22.8 + 10.5 y, 2.5 uV/V x'        13.0
ff_hot      27.4 + 60.6 y, -70.1 uV/V x'    27.4 + 23.8 y, 3.6 uV/V x'        18.2
=========== =============================== ================================= =======

Taken at x' = +0.2 V, as in the loop runs of the review, the steps are 8.4 + 29.8 y, 10.0 + 43.7 y
and 13.4 + 60.6 y uV, near the review's 8.9 + 31.6 y, 12.3 + 45.4 y and 15.7 + 62.6 y.

The model
---------

model/rufsdm_model.sv takes r1, offset1, step1, step1_y, step1_x, offset2, step2 and step2_y as
parameter keys. At the end of phase 2 the first integrator's charge is a1 x - r1 Vref y + offset1,
the second's a2 v1 - b2 Vref y + offset2; v1_end and v2_end keep the outputs at the end of phase 2,
and then v1 = v1_end + step1 + step1_y y + step1_x x and v2 = v2_end + step2 + step2_y y, held in
the next phase 1, with y the decision used in that phase 2. The model takes the input just used for
x', which it does not know yet; for a 250 Hz tone at -6 dBFS the two differ by at most 1.5 mV, which
is 0.1 nV of v1.

The comparator decides on v2 after its step. STROBE comes from the same node of the clock
generator as PHI1 (bench clockgen_tr at tt: PHI2E falls 3.3 ns after CLK rises, PHI2 12.2 ns,
PHI1E rises 32.5 ns, STROBE 41.7 ns and PHI1 42.2 ns after it), so the comparator decides 38 ns after
PHI2E has fallen. By then v2 has moved 31 + 10 y uV from its end of phase 2 in the settling run at
tt: most of the 13 y uV step, and a transient of the second amplifier that is gone 150 ns later.
