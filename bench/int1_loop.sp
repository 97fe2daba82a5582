first integrator frozen in each phase, loop broken at the amplifier outputs
vdd vdd 0 {vdd}
.include phases.inc
.include ../circuit/integrator1.sp

* input at the reference midpoint, 1 kohm per side
vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0
ibias ib 0 1u

* amplifier and the break
xota vdd 0 vgn vgp op on ib vcmo cmc phi1 phi1b phi2 phi2b ota
xjoint 0 vgp vgn op on joint1
vtp op lp dc 0 ac 0
vtn on ln dc 0 ac 0 180
itp 0 lp dc 0 ac 0
itn 0 ln dc 0 ac 0 180
chp op 0 1e-18
chn on 0 1e-18

* its network, and the second integrator's sampling network as load
xsc vdd 0 inp inn refp refn vcmi vgp vgn lp ln phi1 phi1b phi1e phi2e dacp dacpb dacn dacnb switchcap1
.include next_sampling.inc

.param rfreeze=10g
.include freeze_network.inc

.include loop_margin.inc
.end
