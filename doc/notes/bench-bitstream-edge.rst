Bitstream edge in the chopped benches
=====================================

bench/chop_stage.inc drove BS with a pulse 3.88425 us wide, so BS rose 20 ns after a clock edge
and fell at the next clock edge itself, while PHI2 was still high. The DAC lines then switched
about 2 ns before PHI2E opened, and the charge of that switching was integrated only in the cycles
where BS fell. The measured offset therefore depended on which cycles BS was high in, with
or without chopping. At tt without mismatch and with CHOP low, bench/chop_offset.sp read -58.7 uV
with BS high in the first cycle and +18.4 uV with BS low, and the same bench run for 26 cycles
settled at -56.8 and +27.5 uV.

The pulse is now 3.90225 us wide, so both edges come 20 ns after the clock edge, after PHI2 has
fallen. The same 7-cycle runs now read -7.6 and -7.5 uV, and -10.0 and -10.0 uV over the one
chopper period that the deck now takes (design note: chopper swap after the phase-1 transients).

bench/offset.sp and bench/cmfb_start.sp use the same pulse. They were not changed or rerun here.
