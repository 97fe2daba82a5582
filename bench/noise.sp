first integrator frozen in each phase, noise of the charge at the virtual ground
vdd vdd 0 {vdd}
.include phases.inc
.include chopper_phases.inc
.include ../circuit/integrator1.sp

* input at the reference midpoint, 1 kohm per side, source noise not counted
vinp sp 0 dc 0.6 ac 1
vinn sn 0 0.6
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0
ibias ib 0 1u

* first integrator with both choppers held through, the second one's sampling network as load
xchin 0 vgp vgn gp gn cha chb chopper_input
xota vdd 0 gn gp op on ib vcmo cmc phi1 phi1b phi2 phi2b ota
xchout vdd 0 op on lp ln cha chab chb chbb chopper_output
xjoint 0 vgp vgn lp ln joint1
xsc vdd 0 inp inn refp refn vcmi vgp vgn lp ln phi1 phi1b phi1e phi2e dacp dacpb dacn dacnb switchcap1
.include next_sampling.inc

* input hold for the amplifier's own noise, open until the last run
chp vgp nhp 1e-18
chn vgn nhn 1e-18
vhp nhp 0 dc 0 ac 1
vhn nhn 0 dc 0

* charge on the integrating capacitors, differential
echp qp 0 lp vgp 1
echn qn 0 ln vgn 1

* frozen-phase dc paths
.param rfreeze=10g
.include freeze_network.inc

.control
set num_threads=1
.include frozen_levels.inc
delete all

* phase 1: kT/C on the p-side sampling capacitor, doubled for the two halves
set phase = 1
.include freeze.inc
noise v(xsc.tp,xsc.bp) vinp dec 20 1 10g
setplot previous
let density = sqrt(2)*onoise_spectrum
wrdata noise_phase1.txt density

* phase 2: charge on the integrating capacitors
set phase = 2
.include freeze.inc
* referred to the p reference, which is one side of the differential dac input in this phase
alter @vrefp[acmag] = 1
noise v(qp,qn) vrefp dec 20 1 10g
setplot previous
wrdata noise_phase2.txt onoise_spectrum
wrdata noise_phase2_input.txt inoise_spectrum

* amplifier alone, inputs held at ac by 1 F to a driven and a quiet source, dc as before
* frozen, the floating virtual grounds integrate gate-current noise as a 1/f^2 rise that the running
* integrator never sees, so flicker is taken from the amplifier's own input-referred noise
alter @chp[capacitance] = 1
alter @chn[capacitance] = 1
noise v(lp,ln) vhp dec 20 1 10g
setplot previous
wrdata noise_amplifier.txt inoise_spectrum
echo "op_cm_error_mv = $&cm_error_max"
.endc
.end
