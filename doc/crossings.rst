Crossings
=========

The locked corners pair slow transistors with slow passives and low supply, and fast transistors
with fast passives and high supply. Before the corners were taken as closed, each block's shortest
bench ran once at six crossings that the specification's ranges allow but no locked corner covers.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - wcs
   * - ss_passives_fast
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_passives_slow
     - ff
     - 1.32
     - -20
     - wcs
   * - tt_cold_low
     - tt
     - 1.08
     - -20
     - typical
   * - tt_hot_high
     - tt
     - 1.32
     - 85
     - typical

`make crossings` writes build/crossings.toml, which includes signoff/rufsdm.toml and adds these
corners, and runs ota_ac, int1_loop, int2_loop, bias_start, cmfb_start, noise, clockgen_tr and
comparator_tr at each of them with `signoff sim`. It is not part of CI. The ota and switchcap1 are
simulated on their extracted layouts and the other cells on their schematics. Every row with a
limit was met at every crossing, so no block needed mending and no crossing was added as a row.
The tightest figures were the thermal noise estimate at ss_passives_fast (18.9 uV against 20 uV),
where the fast capacitors shrink Cs1 at 85 C, and the high-rail common-mode error of cmfb_start at
ff_passives_slow (18.3 mV against 20 mV).

Results
-------

The table below was written by `python3 -m rufsdm.crossings table` in that run of `make crossings`,
made on the tree of commit e0e02e5. Noise figures are estimates from .noise and kT/C. The two
offset benches are mismatch benches and were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot_low
     - ss_cold_high
     - ss_passives_fast
     - ff_passives_slow
     - tt_cold_low
     - tt_hot_high
   * - bias_start_high (uA)
     - 1.43
     - 0.7644
     - 1.429
     - 0.7482
     - 0.8219
     - 1.29
   * - bias_start_low (uA)
     - 1.43
     - 0.7644
     - 1.429
     - 0.7482
     - 0.8219
     - 1.29
   * - bias_start_ramp (uA)
     - 1.43
     - 0.7644
     - 1.429
     - 0.7482
     - 0.8219
     - 1.29
   * - bias_supply (uA)
     - 4.841
     - 3.559
     - 4.869
     - 3.549
     - 3.48
     - 4.746
   * - clock_complement_skew (ns)
     - 0.403
     - 0.43
     - 0.64
     - 0.3
     - 0.53
     - 0.37
   * - clock_dac_glitches
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clock_early_lead_max (ns)
     - 7.644
     - 11.09
     - 8.48
     - 10.55
     - 9.69
     - 9.222
   * - clock_early_lead_min (ns)
     - 7.325
     - 10.7
     - 7.99
     - 10.26
     - 9.214
     - 8.918
   * - clock_edges (ns)
     - 1.184
     - 1.266
     - 1.546
     - 1.049
     - 1.402
     - 1.171
   * - clock_nonoverlap_max (ns)
     - 16.64
     - 23.57
     - 17.39
     - 23.15
     - 20.6
     - 19.68
   * - clock_nonoverlap_min (ns)
     - 16.64
     - 23.55
     - 17.38
     - 23.14
     - 20.58
     - 19.67
   * - cmfb_start_high (mV)
     - 14.13
     - 17.78
     - 14.48
     - 18.31
     - 14.73
     - 17.92
   * - cmfb_start_low (mV)
     - 5.89
     - 14.43
     - 8.127
     - 11.04
     - 12.36
     - 8.878
   * - cmfb_start_rail_high (mV)
     - 20.1
     - 22.53
     - 18.15
     - 23.58
     - 19.2
     - 23.6
   * - cmfb_start_rail_low (mV)
     - 7.1
     - 5.581
     - 6.328
     - 6.158
     - 5.372
     - 7.519
   * - comparator_decision (ns)
     - 1.241
     - 1.882
     - 3.349
     - 0.871
     - 3.368
     - 0.97
   * - comparator_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_power (uW)
     - 0.03438
     - 0.02062
     - 0.01296
     - 0.03094
     - 0.0131
     - 0.03224
   * - int1_cm_phase_margin (deg)
     - 91.63
     - 90.36
     - 90.62
     - 90.77
     - 90.55
     - 90.76
   * - int1_loop_operating_point (mV)
     - 5.62
     - 14.91
     - 7.903
     - 12.66
     - 12.51
     - 7.225
   * - int1_phase_margin (deg)
     - 71.77
     - 72.32
     - 71.98
     - 72.2
     - 72.66
     - 71.94
   * - int2_cm_phase_margin (deg)
     - 91.49
     - 90.32
     - 90.56
     - 90.7
     - 90.49
     - 90.68
   * - int2_loop_operating_point (mV)
     - 4.342
     - 13.79
     - 7.264
     - 11.26
     - 11.84
     - 5.747
   * - int2_phase_margin (deg)
     - 74.22
     - 73.84
     - 73.57
     - 74.41
     - 73.72
     - 74.25
   * - noise_flicker (uV)
     - 8.252
     - 7.157
     - 8.823
     - 6.689
     - 6.947
     - 8.521
   * - noise_operating_point (mV)
     - 5.613
     - 14.91
     - 7.905
     - 12.66
     - 12.52
     - 7.23
   * - noise_thermal (uV)
     - 17.78
     - 12.89
     - 18.89
     - 12.55
     - 14.89
     - 15.99
   * - ota_ac_operating_point (mV)
     - 3.842
     - 13.31
     - 7.165
     - 10.76
     - 11.65
     - 5.147
   * - ota_dc_gain (dB)
     - 61.17
     - 66.4
     - 61
     - 66.74
     - 65.18
     - 62.59
   * - ota_gain_at_swing (dB)
     - 60.94
     - 66.19
     - 60.78
     - 66.5
     - 64.98
     - 62.39
