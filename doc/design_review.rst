Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below was shown with a failing case, and the plan was
changed before any circuit was drawn. A second reading of the plan added the cases R8 to R10,
which were checked on the circuit or entered as rules for the parts not yet built. A reading of
the first transistor-level circuit, its CI run and its modulator waveforms added R11 to R13. A
reading of the model, the decimator and the drawn core, with a CI run of commit 976e33b on
another machine of the same kind, added R14 to R19; R18 and the drawn part of R19 wait for the
first integrator to be redrawn, and stand on signoff/pending. R20 to R24 come from a reading of
the chopped first stage's plan and are covered by the rows of the chopped mode. A reading
of the faster modulator deck and the model's static transfer, with a clean-clone CI run of commit
3b71f5e and four transistor runs at inputs that the project had not used, added R25 to R32.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the Cs2 bottom plates only shorted together, nothing moved common-mode charge onto the
       second amplifier's inputs. After a start from the high rail at 1.08 V they settled between
       0.57 and 0.68 V, above what the PMOS tail allows, and the pair stayed off.
     - serious
     - The Cs2 bottom plates go to VCMO in phase 2 (switchcap2 has a VCMO port), which pulls the
       input common mode toward VCMI by about a quarter each cycle.
     - bench cmfb_start, rows cmfb_start_low and cmfb_start_high
   * - R2
     - A dead or leaky second integrator still gave a mean of 0.400 at +0.2 V, because the mean
       depends on the first integrator alone, while the SNDR fell to 36 or 53 dB.
     - serious
     - cmfb_start holds both integrators and prints the worst common-mode error of both amplifiers.
       The modulator bench exits with an error when either amplifier ends more than 20 mV off at
       its outputs or inputs. The model takes each integrator's figures from runs of that integrator.
     - cmfb_start rows, the end-of-run check of the modulator bench, and the model bench, which
       takes a1, a2 and b2 from a large-step run of both integrators. The planted fault
       cd2_reference_swap (no Cd2 feedback, mean unchanged) takes the model's SNDR to 22.7 to
       49.9 dB over the four corners (faults in the CI run of commit 744554d)
   * - R3
     - Only phase 2 was frozen for the loop margins. In phase 1 the feedback factor is higher (0.94
       against 0.76) and the load lighter, so a loop with 60 degrees in phase 2 had about 43 in
       phase 1.
     - serious
     - int1_loop and int2_loop freeze each phase, differential and common mode, and print the lower
       margin.
     - rows int1_phase_margin, int1_cm_phase_margin, int2_phase_margin, int2_cm_phase_margin
   * - R4
     - At 11 us per transistor and timepoint and 2,500 timepoints a cycle, a 200-transistor
       modulator takes 18 minutes for 200 cycles, and a separate agreement bench doubled that.
     - serious
     - The transistor modulator runs once per corner, in the modulator bench, which then runs the
       block runs and the model at +0.2 V and prints mean_error. About 150 transistors, at most
       15 minutes a run.
     - run time of the modulator bench at each corner and of the whole CI run, in the README
   * - R5
     - In a frozen phase the CMFB control node and the virtual grounds connect only to capacitors
       and gates, so the operating point has no DC solution and AC, loop and noise runs are
       linearised at the wrong point.
     - moderate
     - CMC is an ota port. Frozen-phase benches set CMC and the virtual grounds through 10 Gohm
       noiseless bench resistors to the levels of a clocked run in the same deck, and print the
       output common-mode error of the frozen operating point.
     - ota_ac, int1_loop, int2_loop and noise, project rows on op_cm_error_mv
   * - R6
     - At -2 dBFS the first integrator swung 0.41 V and the second up to 0.51 V against 0.48 V of
       output range, least at 1.08 V and 85 C, a corner that was not run.
     - moderate
     - a1 = 1/5 and a2 = 1/4 (Ci1 5.0 pF, Ci2 1.0 pF, Cd2 100 fF), 0.33 V and 0.20 V at -2 dBFS;
       corner ss_hot added; output stack sized at ss_hot.
     - every row at ss_hot; `make budget` prints the swing of the ideal loop
   * - R7
     - cmfb_start judged the common mode after 30 cycles while the modulator discards only 20, and
       each phase 2 lost by a railed first amplifier moves the mean by up to 0.008.
     - moderate
     - cmfb_start judges after 20 cycles.
     - rows cmfb_start_low and cmfb_start_high
   * - R8
     - Starting every loop node of the beta multiplier at VSS or at VDD pushes it to its working
       point without help from the start-up leg, so a dead or miswired start-up still passed both
       start rows. On a real supply ramp the NMOS gate line stays at VSS and the PMOS gate line
       follows VDD.
     - serious
     - iref_low_ua starts from the dead state (NMOS gate lines at VSS, PMOS gate lines at VDD) and
       iref_high_ua from the inverted state, both by .ic released at the first step; a supply ramp
       from zero is a row of its own. A planted fault opens the start-up device's drain.
     - rows bias_start_low, bias_start_high and bias_start_ramp; fault bias_startup_open
   * - R9
     - Gain, loop margin and thermal noise of the first integrator are required on the extracted
       netlist, with clean DRC and LVS, but the plan judged them on the schematic only, so a
       routing that took the margin from 61 to 57 degrees, or a layout that fails LVS, would pass.
     - serious
     - The first integrator is drawn and judged in a configuration of kind analog that runs
       ota_ac, int1_loop and noise on the extracted netlist at every corner with the same
       limits.
     - signoff/core.toml: DRC, LVS and the rows ota_dc_gain, int1_phase_margin,
       int1_cm_phase_margin and noise_thermal on the extracted ota and switchcap1 at every corner
   * - R10
     - The model took OTA gain at VCMO only. An amplifier with 52 dB at VCMO and 26 dB at 0.25 V of
       output would put a 12 mV signal-dependent error on the virtual ground near the signal
       peaks, and a constant-gain model would still report about 78 dB.
     - moderate
     - ota_ac prints the incremental gain with the output held at +0.3 V and -0.3 V differential
       (gain_swing_db). The model takes gain and large-step settling against output over at
       least +-0.3 V, with the clipping level, as loaded in each integrator at the corner.
     - ota_ac.gain_swing_db, and the model bench, which sweeps each integrator's amplifier as loaded
       in phase 2 from -0.9 to +0.9 V of output and takes the input needed for each output and the
       clipping level from it
   * - R11
     - The first amplifier gave 18.7 to 23.3 uV of in-band flicker against its 10 uV budget. With
       15.3 uV of thermal noise and the ideal loop's 10.4 uV, the in-band total at ss_hot is
       29.8 uV, or 75.5 dB at -6 dBFS, so SNDR would fail at two corners once the model counts
       flicker.
     - serious
     - The input pair went from 20 to 160 um2 a side (four 40 um by 1 um devices), and the folding
       sinks, top sources and their references from 4 to 8 um length at the same W/L. The CMFB
       capacitors were scaled with the sinks' gate load. Flicker is 7.2 to 8.8 uV and thermal
       noise 14.7 to 17.1 uV on the extracted core (notes ota-flicker-area and cmfb-gate-load).
     - noise bench at every corner in signoff/core.toml (extracted) and signoff/rufsdm.toml;
       stretch row noise_flicker
   * - R12
     - cmfb_start's high-rail start at ss_cold began from an operating point that ngspice found
       only through its transient fallback, so the state that the bench started from was assumed.
     - moderate
     - The bench starts with uic from .ic values for every loop node, latch, supply and reference,
       holds the loop nodes at the rail for 0.5 us with currents that are exactly zero after
       release, and prints how far the common modes lie from the rail at release.
     - rows cmfb_start_rail_low and cmfb_start_rail_high (at most 50 mV), cmfb_start_low and
       cmfb_start_high at every corner, with no operating point solved
   * - R13
     - At the start of phase 2 the first integrator's virtual grounds kick by up to 0.47 V
       differential and v1 first steps about 0.2 V the wrong way, then slews back in about
       0.4 us (tt). A model with one gain and one linear time constant would miss the slewing.
     - moderate
     - The model's phase-2 settling is a slewing part followed by a linear part, taken from
       a large-step run of each integrator at the corner.
     - the model bench's settling run (bench/model_settling.sp) at every corner: the first
       integrator kicks 1.9 to 2.1 times its step the wrong way, slews at 0.63 to 1.39 V/us and is
       within 1 % after 320 to 755 ns of a 1.92 us phase (model bench in the CI run of commit
       744554d, on the extracted first integrator)
   * - R14
     - The CI run of commit 976e33b on another machine ended SIGNOFF FAIL after 55 minutes: the
       transistor modulator had not finished in its 30 minutes at any corner, so its rows gave
       no value. The project's own runs took 1034 to 1604 s a corner.
     - serious
     - The long run merges the extracted amplifier's parallel fingers (95 transistors to about
       38) and raises the step control's charge floor from 10 to 30 fC; the input pins carry
       their pad and bond-pad load (0.4 pF). Looser reltol or trtol and a 100 fC floor stopped
       with 'timestep too small' and were not taken (design note on the modulator deck's run
       time).
     - modulator.runtime_s: 470 to 493 s a corner in the CI run of commit 0bc6dac. `make
       deck-compare` on that commit: the same 200 decisions as the reference deck at tt, v1
       within 47.7 uV and v2 within 788 uV at every phase end
   * - R15
     - The model held no nonlinearity of the sampling path, so its SFDR was the ideal loop's own
       third harmonic and a distorting input network would not have moved it. The model and the
       transistors were compared at one DC level only.
     - serious
     - bench/int1_transfer.sp measures the first integrator's charge per cycle at eleven DC levels
       from -0.5 to +0.5 V, with the clock generator and bias and 1 kohm a side, and the model
       applies the fitted x + c2 x^2 + c3 x^3 to its input. A second agreement row runs the
       transistor modulator at -0.35 V.
     - the model bench at every corner (CI run of commit 0bc6dac): gain error -0.28 to -0.35 %,
       HD2 and HD3 at -6 dBFS -108 to -137 dBc, SFDR 91.2 to 93.0 dB; row
       model_agreement_negative at tt: -0.700 from both, error 0.000
   * - R16
     - The level sweep stopped at -1 dBFS and the dynamic range was referred to a full-scale sine
       that the loop cannot take.
     - moderate
     - The sweep runs to 0 dBFS and records SNDR, both integrators' swing with the phase-2 kick
       and clips at each level. The maximum stable amplitude is the highest level up to which
       nothing clips, both swings stay within their clipping levels and SNDR stays within 3 dB of
       its best at the lower levels; the datasheet gives the dynamic range against it and against
       full scale. The model bench prints each integrator's headroom to its clipping level.
     - `make model` at tt on commit 0bc6dac: maximum stable amplitude -2 dBFS, dynamic range
       83.4 dB against it and 85.4 dB against full scale; rows model_headroom1 and
       model_headroom2 (at least 0 V) at every corner, least 0.304 V and 0.576 V at ss_hot
   * - R17
     - The decimator bench's words all lay between about a quarter and three quarters of 2^21, so
       copies of the RTL with bit 21 stuck at 0 or with 21-bit registers passed it.
     - serious
     - bench/decim_tb.sv adds eight words each of all ones, all zeros and alternating bits, with
       five settled words of each checked to be exactly 2^21, 0 and 2^20, and the reset test
       compares the 18 words after each release with the convolution of the bits since it.
     - rows decimator_bench and decimator_reset_words (CI run of commit 0bc6dac: 0 of 136 and
       0 of 18 words wrong); the two weak RTL copies of the review gave 5 failing words each on
       the new bench, in a run outside CI in the earlier session on this issue
   * - R18
     - The drawn folding sinks are not common-centroid, the input pair and the switch banks have
       no substrate rings, and the CMFB sense sees 5.83 fF from OUTN against 1.42 fF from OUTP.
     - serious
     - Not repaired yet: the first integrator is to be redrawn with the chopped first stage, with
       each matched pair on one centroid, rings, and CMC routed between the outputs.
     - open on signoff/pending (first_integrator_layout)
   * - R19
     - The first integrator is drawn as two cells about 170 um apart, and the wiring between them
       was neither drawn nor estimated.
     - serious
     - For now circuit/integrator1.sp carries a wire-load estimate for the joint (20 fF on each
       virtual-ground and output wire), and the README says that the cells are drawn apart. The
       drawn integrator1 comes with the chopped first stage.
     - int1_loop and noise with the estimate (CI run of commit 0bc6dac: phase margin 72.1 to
       75.6 degrees, thermal noise 14.7 to 17.1 uV); the drawn cell is open on signoff/pending
   * - R20
     - The plan called the chopped residual offset second order. A gate that floats with part of
       its switch's channel charge when one chopper phase falls is joined to the other virtual
       ground by the next, so each period pumps a first-order charge difference, about
       0.71 Cox Avt sqrt(WL)/Cs1 one sigma (6 uV at 0.2 um, 13 uV at 1 um); 12.5 aF of unequal
       coupling of a gate wire to the two phases adds 20 uV.
     - serious
     - The input chopper is four 0.5 um by 0.13 um NMOS switches at VCMI, sized on that offset, its
       pole with the pair's gates inside the loop and its noise together (design note: chopper
       switch sizes). The choppers swap after the phase-1 transients have settled (design note:
       chopper swap after the phase-1 transients), on a divider clocked through ten RC stages. A
       switch's threshold turned out to be worth more than its charge, through the output
       chopper's step at the instant the switch opens; the input chopper's phases are now nested
       about the output chopper's (design note: input chopper timing). The drawn choppers with
       equal coupling come with the redrawn first integrator.
     - rows chop_offset (30 samples at tt), chop_resolution, chop_input_lead and chop_input_lag;
       CI run of ae6fcbd: 36.0 uV one sigma over 26 samples, unmet and on signoff/pending, and
       0.10 uV of resolution error at tt; with the nested phases, 20.8 uV over 30 samples in
       ``signoff sim signoff/rufsdm.toml chop_offset --corner tt`` before the divider clock's
       buffer, and 17.2 uV over 30 samples, met, in the CI run of 7c16064
   * - R21
     - The margin budget counted only the input chopper. The output chopper is a transmission gate
       near VCMO, where it is weakest, and at 50 kohm it would cost 11.7 degrees, in both modes.
     - serious
     - The output chopper is at most 10 kohm at ss_cold and 1.08 V (bench/chopper_ron.sp), from
       single fingers of at most 10 um, and int1_loop runs in both chopper states, its locked
       margin rows judging the lower.
     - rows int1_phase_margin and int1_cm_phase_margin (both states), chop_loop and
       chop_output_resistance; CI run of ae6fcbd: 66.7 to 71.0 degrees in either state, 9.31 kohm
       at ss_cold
   * - R22
     - The run-time budget of the chopped transistor modulator was a quarter of what was measured,
       and the 30 chopped offset samples were not counted.
     - serious
     - The chopped transistor run is at tt only, in the first wave beside the other two tt runs,
       each on one thread; the mismatch samples run in parallel. Block runs of the model and the
       common-mode start-up bench take the merged cells.
     - modulator.runtime_s_chop and iterations_chop; row chop_modulator_iterations; in the CI run
       of ae6fcbd the unchopped tt runs took 1714 and 1674 s and the chopped run stopped itself
       after 2100 s, and in that of 7c16064 2636 and 2690 s and 3600 s; by hand the chopped run
       takes 1.92 times the unchopped run's iterations; these rows and the CI time stand on
       signoff/pending
   * - R23
     - A chopped SNDR budget of 79 dB at tt had no margin over 78.4 to 79.2 dB less 0.6 dB for
       finite gain.
     - moderate
     - The chopped SNDR row is 78 dB at tt, at least the unchopped mode's 76 dB, and SNDR and
       dynamic range are printed at every corner.
     - rows chop_sndr, chop_sndr_corners and chop_dynamic_range (model bench); CI run of ae6fcbd:
       79.48 dB at tt, 79.12 to 79.45 dB at the other corners
   * - R24
     - The plan's fs/2 ripple, a1 (1 + Cin/Cs1) Vos, was wrong: each swap flips the virtual ground
       by 2 Vos while Ci1 holds its charge, so v1 follows it.
     - moderate
     - The model adds plus or minus the ripple to v1 at each swap, and also moves the gate charge
       of the amplifier's input onto Ci1 at each swap. The modulator bench takes the ripple and the
       change of offset from the chopped offset bench at its corner.
     - rows chop_agreement, chop_states_v1, chop_states_v2 and chop_states_flip; chop_ripple;
       with the chopped run made by hand (design note: chopped modulator run) the agreement was
       0.011, but the state rows gave 1922 uV and 12.2 mV, so the modelled leak of v1 at a swap
       is short of the circuit's, and those rows stand on signoff/pending
   * - R25
     - `.ci/run` took 3225 s on a clean clone: the -0.35 V transistor run was queued last by its
       row and ran alone at the end, the model bench ran its block runs one after another, and
       the model fault reran that bench two corners at a time.
     - serious
     - The modulator bench starts its -0.35 V run at tt beside the +0.2 V run, each ngspice on
       one thread in a folder of its own, with its block runs one at a time beside them; the
       second bench is gone. The model bench runs its block runs three at a time, and the Python
       tests run beside the rows. Each run prints ngspice's transient timepoints and iterations
       beside its seconds.
     - the whole `.ci/run` on a clean clone of commit ac00f0c: 2095 s (rows 1465 s, faults 574 s)
       against the aim of 1800 s, so the case stays open on signoff/pending (ci_time); the rows
       are bound by the cores, with a load average of 11 to 15. With the block runs on merged
       cells and the chopped first stage added, the run of ae6fcbd took 3042 s, and that of
       7c16064, whose chopped transistor run has a limit of 3600 s, 4769 s
   * - R26
     - The mean over 180 cycles is set by the input-to-reference charge ratio and by where v1
       ends, so wrong loop coefficients, comparator offset or hysteresis left the agreement rows
       unchanged.
     - serious
     - The modulator bench starts the model without noise from the transistor run's state at the
       end of cycle 20 and compares v1 and v2 at every phase end up to each differing decision,
       where it starts again from the transistor state. The rows states_v1 (250 uV), states_v2
       (5 mV) and states_flip (1 mV) at every corner have bars set from the model's stated
       accuracy before the first run, with the reasoning beside them.
     - rows states_v1, states_v2 and states_flip (CI run of commit ac00f0c: v1 within 31.6 to
       175.7 uV, v2 within 0.98 to 2.80 mV, the transistors' v2 at most 0.07 mV beyond the
       model's threshold); tests/test_states.py, where on 2000-cycle
       trajectories of the model a2 10 % high (v2 30.3 mV) or low (31.6 mV) and a 5 mV
       comparator offset (4.68 mV at a differing decision) fail and the unchanged model passes
   * - R27
     - The fitted c2 and c3 stood at a few standard errors or less, so the harmonics printed were
       extrapolated noise, and the README and datasheet said that the model holds the reference
       charge's dependence on the signal and the switch resistance, which the bench cancels.
     - moderate
     - The transfer fit gives standard errors of c2 and c3; a harmonic is printed as a value only
       where its coefficient stands at more than three standard errors, and otherwise as the bound
       that the coefficient plus three standard errors sets (transfer_hd2_resolved,
       transfer_hd3_resolved). The claims were removed.
     - tests of the fit's bounds in tests/test_blocks.py; model bench at every corner; datasheet
   * - R28
     - The maximum stable amplitude was the level where SNDR falls 3 dB below its best, from one
       seed and one record.
     - moderate
     - It is called the overload level. The stability limit is the highest level from -6 to
       0 dBFS, in 0.5 dB steps, up to which all nine runs of 2^17 cycles (seeds 7, 11 and 13,
       tones near 50, 250 and 900 Hz) have no clips and both swings within their clipping
       levels. `make model` prints both.
     - tests/test_sweep.py; `make model` at tt (README, model)
   * - R29
     - The finger merge averaged as and ad over fingers, although the kit computes a finger's
       junctions from w when they are zero; it missed an upper-case M= and a continuation after
       a comment line.
     - serious before the redraw
     - Fingers merge only with the same pattern of zero or absent junction sizes; keys are read
       without regard to case or spaces around '='; continuation lines join their device line
       across comment and blank lines, and a continuation with nothing to continue fails.
     - tests/test_netlist.py, one for each case
   * - R30
     - The faster deck was compared with the tight deck only at tt and +0.2 V, with the merge and
       the charge floor changed together.
     - moderate
     - Comparisons at tt and -0.35 V and with the merge alone, beside the review's ss_hot and
       ff_hot runs; `make deck-compare` takes LEVEL and MERGE_ALONE.
     - design note on the run time of the modulator deck: no differing decision in any of the
       four, v1 within 86.3 uV
   * - R31
     - The model's window for the agreement rows was one cycle later than the transistors'.
     - serious
     - rufsdm/window.py defines the window, cycles 21 to 200 of the transistor run, once for both
       time lines: the model's entry k is the decision used in its update k + 2, so its window is
       entries 19 to 198. The model's testbench releases reset in the middle of the first phase 1,
       so that the first phase 1 samples the input.
     - tests/test_window.py, which fails for a shift of one cycle; tests/test_states.py checks the
       model's entry k against the decision used in update k + 2
   * - R32
     - The circuit steps v1 when phase 2 ends by an amount that depends on the decision, which the
       model lacked, and its single a1 absorbed only part of it; the fitted b2 lay 0.03 to 0.05 %
       above the loop's.
     - moderate
     - The model has separate input and reference coefficients, offsets, and the steps of v1 and
       v2 at the end of phase 2 (constant, per decision, and for v1 per volt of input), fitted from
       a settling bench in which input and decision move apart. The step comes mostly from the
       drawn Cs1 bottom-plate wires' coupling to the virtual grounds, then from PHI2E's unequal
       coupling and the phase-2 switches' injection. The bench takes its steps after the
       amplifiers' input common mode has settled, which a first cut did not. The modulator bench
       prints the block fit's b2 against the b2 that the transistor run's own steps show.
     - rows states_v1, states_v2 and states_flip; loop_b2_error (CI run of commit ac00f0c:
       0.007 to 0.012 %); design notes on the first integrator's step at the end of phase 2 and
       on the common mode of the settling bench
