* frozen-phase loop margins of one integrator, dac frozen at bs = 1
* the including deck names the amplifier outputs op/on, the load side lp/ln, its inputs vgp/vgn,
* its control node cmc, and gives the phase sources, the probes and the 10 Gohm level sources
.control
set num_threads=1
.include frozen_levels.inc
.include frozen_margins.inc
echo "op_cm_error_mv = $&cm_error_max"
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_pm_min"
.endc
