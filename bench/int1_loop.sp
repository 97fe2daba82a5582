first integrator frozen in each phase and each chopper state, loop broken at the amplifier outputs
vdd vdd 0 {vdd}
.include phases.inc
.include chopper_phases.inc
.include ../circuit/integrator1.sp

* input at the reference midpoint, 1 kohm per side
vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0
ibias ib 0 1u

* amplifier between its choppers, and the break at its own outputs
xchin 0 vgp vgn gp gn cha chb chopper_input
xota vdd 0 gn gp op on ib vcmo cmc phi1 phi1b phi2 phi2b ota
vtp op bp dc 0 ac 0
vtn on bn dc 0 ac 0 180
itp 0 bp dc 0 ac 0
itn 0 bn dc 0 ac 0 180
chp op 0 1e-18
chn on 0 1e-18
xchout vdd 0 bp bn lp ln cha chab chb chbb chopper_output
xjoint 0 vgp vgn lp ln joint1

* its network, and the second integrator's sampling network as load
xsc vdd 0 inp inn refp refn vcmi vgp vgn lp ln phi1 phi1b phi1e phi2e dacp dacpb dacn dacnb switchcap1
.include next_sampling.inc

.param rfreeze=10g
.include freeze_network.inc

.control
set num_threads=1
.include frozen_levels.inc

* through (cha high), then crossed (chb high) from the same clocked levels
.include frozen_margins.inc
setplot const
let pm_through = pm_min
let cm_pm_through = cm_pm_min
alter @vcha[dc] = 0
alter @vchab[dc] = $&hi
alter @vchb[dc] = $&hi
alter @vchbb[dc] = 0
.include frozen_margins.inc
setplot const
let pm_crossed = pm_min
let cm_pm_crossed = cm_pm_min

let pm_worst = pm_through
if pm_crossed < pm_worst
  let pm_worst = pm_crossed
end
let cm_pm_worst = cm_pm_through
if cm_pm_crossed < cm_pm_worst
  let cm_pm_worst = cm_pm_crossed
end
echo "op_cm_error_mv = $&cm_error_max"
echo "pm_through_deg = $&pm_through"
echo "pm_crossed_deg = $&pm_crossed"
echo "cm_pm_through_deg = $&cm_pm_through"
echo "cm_pm_crossed_deg = $&cm_pm_crossed"
echo "pm_deg = $&pm_worst"
echo "cm_pm_deg = $&cm_pm_worst"
.endc
.end
