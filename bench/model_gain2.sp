second-integrator amplifier gain against output, loaded as in phase 2
vdd vdd 0 {vdd}
.include phases.inc
ibias ib 0 1u

* first integrator outputs at vcmo, low impedance
rv1p vcmo v1p 10k noisy=0
rv1n vcmo v1n 10k noisy=0

* amplifier, its network and the comparator
xota vdd 0 vgn vgp op on ib vcmo cmc phi1 phi1b phi2 phi2b ota
vlp op lp 0
vln on ln 0
xsc vdd 0 v1p v1n refp refn vcmi vcmo vgp vgn lp ln phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb switchcap2
xcmp vdd 0 lp ln 0 bs bsb comparator

.param rfreeze=10g
.include freeze_network.inc
.include gain_sweep.inc
.end
