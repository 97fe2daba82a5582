Common mode of the settling bench
=================================

With the phase-2-end steps in the model, the model started from the transistor state at cycle 20
of the modulator bench at tt still drifted from the transistors on v1, by about 1.8 uV a cycle at
+0.2 V (states_v1 269 uV against its bar of 250 uV) and 3.6 uV a cycle at -0.35 V (342 uV). Run
one cycle at a time from each transistor state, the model's v1 step at the end of phase 2 was
2.3 + 1.7 y uV smaller than the transistors' at +0.2 V and 3.5 + 1.8 y uV smaller at -0.35 V, while
its phase-2 change agreed within 1 uV. In the modulator run the step was 12.3 + 45.4 y uV at
+0.2 V and 48.6 + 45.5 y uV at -0.35 V, that is 25.5 + 45.5 y - 66.1 x uV, with no dependence on
the next decision, v1 or v2. The settling bench had fitted 22.8 + 43.7 y - 63.8 x uV.

Cause
-----

Copies of the bench's deck on the header and cells of the tt modulator run, each with one change,
gave the same step as the bench with the modulator's 0.4 pF pin load (22.8 + 43.7 y), with a 40 ns
step limit in place of 5 ns (22.8 + 43.7 y), and with the input held at +0.2 V (10.5 + 43.6 y,
the bench's own value at that input). The common mode of the first amplifier's inputs was not the
same, however. In the bench it rose to 0.356 V when the start-up hold let go and was still 0.317 V
at cycle 11, while in the modulator it settles to 0.302 V by cycle 20, about 2 mV above VCMI. The
input common mode has no loop of its own: each phase 2 shares the Cs1 top plates, reset to VCMI in
phase 1, with the virtual grounds, which takes it back by about a seventh a cycle. The charge that
xtp2 and xtn2 inject, and their junctions, depend on it.

Fix
---

The bench holds the input at zero with alternating decisions over cycles 0 to 19 and takes its
step cycles at 20 to 27, where the input common mode is within a few millivolts of the modulator's.
At tt the step fit is now 25.3 + 45.3 y - 66.2 x uV with 0.06 uV rms left (0.8 uV before), and
step2_y 16.9 uV against the modulator run's 17.0 uV. The bench takes 240 s at tt on one thread
instead of 110 s. The state comparison (rufsdm.modulator.state_figures) on the same transistor runs, the
waveforms of `signoff sim signoff/rufsdm.toml modulator --corner tt`, with a parameter file that
rufsdm.blocks.parameter_file made from the new bench on the same header and cells, stayed within 25.7 uV on v1 and 1.13 mV on v2 over all 180 cycles at +0.2 V
with no differing decision, and within 147 uV and 1.59 mV at -0.35 V, where two decisions
differed because v2 differed, with the transistors' v2 on the side of the model's threshold that
their decision implies (states_flip 0 mV). The block fit's b2
on the bare steps lies 0.009 % above the loop's own (0.0991988 against 0.0991902), against 0.016 %
with the former bench.

Step limit
----------

The 20 added cycles made the bench about twice as long. Its deck at tt with a step limit of 40 ns
in place of 5 ns, both on the header and cells of the tt modulator run, gave a1, r1, a2 and b2
within 3e-6, the offsets and steps within 0.06 uV, and kick, slew, tau and settling time within
0.05 % (11,539 points against 18,877 with the former 12-cycle pattern). The bench now runs with
the 40 ns limit, in 170 s at tt on a machine shared with other runs.

Planted fault without Cd2 feedback
----------------------------------

With the step cycles moved, v1 stays within 0.15 V, so a second integrator without its Cd2
feedback (the planted fault cd2_reference_swap) steps by a2 v1, at most 0.037 V, and no step
reached the 0.04 V that the settling figures ask for. The model bench then stopped with "no step of
one integrator is large enough to fit its settling", so the fault's sndr row gave no value instead
of failing, and signoff counted the fault as not caught (first CI run of this change, 2089 s). Where
no step of an integrator reaches its threshold, its settling figures now come from its largest step,
and a step under 5 mV still fails the bench. The circuit's own figures are unchanged, because its
steps reach the thresholds. In the next CI run the fault gave an SNDR of 22.0 to 51.3 dB over the
four corners against the limit of 76 dB, and was caught.
