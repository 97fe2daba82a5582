Chopper switch sizes
====================

The first output chopper, NMOS 16 um and PMOS 32 um at 0.13 um, each as one finger, gave
40.2 kohm at 0.65 V at ss_cold against the bound of 10 kohm (bench chopper_ron, 5 mV steps over
VCMO plus or minus 0.17 V). The kit's PMOS model gives less current, not more, once one finger is
wider than about 12 um: at ss_cold, with 0.71 V at the source and 1 mV across, a 10 um finger
carried 0.84 uA and a 32 um finger 0.10 uA, and at tt 1.29 and 0.61 uA. Every chopper finger is
now at most 10 um wide.

The least gate area for 10 kohm at ss_cold, NMOS 7.5 um with PMOS 5.5 um (1.69 um2 a switch,
9.6 kohm at worst), then moved the modulator off its model. At tt its resistance rose by about
0.8 kohm from 0.12 V below VCMO to 0.12 V above it, so the two outputs, which sit either side of
VCMO, met different resistances whenever v1 was not zero. The charge that moves at each phase
change (the Cs2 connection and the opening of the phase-2 switches) then moved v1 by about -20 uV
per volt of v1 a cycle, which the model's steps do not hold. At tt the modulator bench gave
states_v1_uv of 362.9 and states_v2_mv of 6.10 against the bars of 250 and 5, and the fit of the
first integrator's steps in bench/model_settling.sp left a residual of 1.31 uV against 0.06 uV
without choppers. With the output chopper replaced by wires that residual was 0.05 uV, with a fixed
1.1 kohm 0.06 uV, and with the switches present but shorted 0.06 uV, so the cause was the
resistance's slope about VCMO.

The output switch is now NMOS 4.5 um with PMOS 13 um in two fingers (2.27 um2 a switch). The
search on the conductance of each device alone at every corner gives its resistance an odd slope
about VCMO of 0.1 kohm/V or less at tt, ss_hot and ff_hot and 0.5 kohm/V at ss_cold, against 3.2
and 12.2 kohm/V before. The settling fit's residual fell to 0.22 uV, and the modulator bench at tt
gave states_v1_uv of 26.5 and states_v2_mv of 0.54 at +0.2 V, and 81.0 and 1.14 at -0.35 V.

.. list-table::
   :header-rows: 1

   * - Output switch, largest on-resistance over VCMO plus or minus 0.17 V (kohm)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - NMOS 7.5 um, PMOS 5.5 um
     - 1.10
     - 9.58
     - 2.83
     - 0.45
   * - NMOS 4.5 um, PMOS 2 x 6.5 um
     - 0.78
     - 9.31
     - 2.31
     - 0.29

The input chopper is an NMOS at VCMI. Its width sets three things at once: the residual chopped
offset, about 0.71 Cox Avt sqrt(WL)/Cs1 one sigma, the pole of its on-resistance with the input
pair's 1 pF inside the loop, and its own thermal noise. The first-integrator margin below is the
lower of both chopper states (bench int1_loop, ss_cold, with the output switch of NMOS 7.5 um and
PMOS 5.5 um). The CI run of ac00f0c, without choppers, gave 75.6 deg there, and the balanced
output switch with the 0.5 um input switch gives 66.7 deg.

.. list-table::
   :header-rows: 1

   * - Input switch, 0.13 um long
     - 0.3 um
     - 0.5 um
     - 1.0 um
   * - Residual offset, estimate (uV)
     - 7.1
     - 9.2
     - 13
   * - On-resistance at VCMI, tt and ss_cold (kohm)
     - 5.2, 10.2
     - 3.1, 5.8
     - 1.4, 2.5
   * - Phase margin at ss_cold (deg)
     - 62.5
     - 66.2
     - 69.3

0.5 um was taken. It keeps the switch's own residual under half of the 20 uV budget, which leaves
about 18 uV (about 11 aF of unequal coupling of a gate wire to the two phases) for the layout, and
holds the margin 6 degrees above its limit at the worst corner. The margin falls by about 0.9
degrees per kohm of input switch, so a wider switch buys margin only at the cost of the offset
budget. The thermal noise at tt rose from 15.2 to 15.5 uV (bench noise).
