Run time of the block runs
==========================

The model bench and the modulator bench each run the gain and settling benches at every corner,
and the planted fault without Cd2 feedback runs the model bench again at all four. In the clean-clone
CI run of ac00f0c the settling bench was the longest of them, about 400 s at tt beside the other
benches, and it set the 572 s of the fault phase. Two long decks on the cells as signoff gives them,
the settling bench and the common-mode start-up bench, each spent 1.6 times the seconds of the same
deck on the cells with their parallel fingers merged, the form that the modulator bench already runs.

Fix
---

The gain and settling benches run on the merged cells (rufsdm.netlist.merged_file), and the
common-mode start-up bench runs its deck on them through rufsdm.merged_deck. Run alone at tt on the
header and cells of that CI run, with one ngspice thread:

============================  ==========  ==========  =============================================
Deck                          as given    merged      figures
============================  ==========  ==========  =============================================
settling bench                164 s       104 s       a1, r1, a2, b2 within 1.3e-6, offsets and
                                                      steps within 0.25 uV, settling figures within
                                                      0.1 %
common-mode start-up bench    258 s       165 s       every figure within 0.02 mV
============================  ==========  ==========  =============================================

`signoff sim signoff/rufsdm.toml model --corner tt`, with the transfer bench merged as well, then
gave SNDR 79.05 dB against 79.03 dB in that CI run. The first-integrator transfer bench stays on the
cells as given: merged, its spread of the zero-input points grew from 0.03 uV to 0.35 uV and the standard error of
c3 from 2.5e-5 to 3.7e-5, because that bench resolves tenths of a microvolt on a 0.1 V step.

A shorter settling bench, with the virtual grounds held until cycle 6 and the step cycles at 8 to 15
in place of 20 to 27, ran in 64 s and gave the first integrator's figures within 0.6 uV, but the
second integrator's steps then start from another v2, and its slew and time constant came out 40 %
apart (0.57 V/us and 47 ns against 0.92 V/us and 77 ns). It was not adopted.
