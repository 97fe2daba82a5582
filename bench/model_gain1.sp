first-integrator amplifier gain against output, loaded as in phase 2
vdd vdd 0 {vdd}
.include phases.inc
.include chopper_phases.inc
.include ../circuit/integrator1.sp
ibias ib 0 1u

* amplifier between its choppers, held through, with the p-path virtual ground at its inverting input
xchin 0 vgp vgn gp gn cha chb chopper_input
xota vdd 0 gn gp op on ib vcmo cmc phi1 phi1b phi2 phi2b ota
xchout vdd 0 op on lp ln cha chab chb chbb chopper_output
xjoint 0 vgp vgn lp ln joint1

* own network and the second integrator's sampling branch
vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0
xsc vdd 0 inp inn refp refn vcmi vgp vgn lp ln phi1 phi1b phi1e phi2e dacp dacpb dacn dacnb switchcap1
.include next_sampling.inc

.param rfreeze=10g
.include freeze_network.inc
.include gain_sweep.inc
.end
