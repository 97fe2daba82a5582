first-integrator amplifier gain against output, loaded as in phase 2
vdd vdd 0 {vdd}
.include phases.inc
.include ../circuit/integrator1.sp
ibias ib 0 1u

* amplifier; its p-path virtual ground is the inverting input
xota vdd 0 vgn vgp op on ib vcmo cmc phi1 phi1b phi2 phi2b ota
xjoint 0 vgp vgn op on joint1
vlp op lp 0
vln on ln 0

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
