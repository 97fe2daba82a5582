first-integrator amplifier at vcmo, loaded as in phase 2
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

* phase-2 load: the first integrator's own network, and the second integrator's input
vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0
xsc vdd 0 inp inn refp refn vcmi vgp vgn lp ln phi1 phi1b phi1e phi2e dacp dacpb dacn dacnb switchcap1
.include next_sampling.inc

.param rfreeze=10g
.include freeze_network.inc

.control
set num_threads=1
.include frozen_levels.inc
setplot $clocked_run
meas tran supply_current avg vdd#branch from=39.0625u to=46.875u
let idd = -1e6*supply_current
echo "idd_ua = $&idd"
delete all
save op on vgp vgn cmc vcmo

set phase = 2
.include freeze.inc
echo "op_cm_error_mv = $&cm_error_max"

* differential gain at the pins, at 10 Hz, driven through the reference
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac dec 10 10 1meg
let gain = db((v(op) - v(on))/(v(vgn) - v(vgp)))
let gain_low = gain[0]
echo "gain_db = $&gain_low"

* incremental gain with the output held at +-0.3 V differential
* the resistor network makes the differential output follow minus the source difference
setplot const
let worst = 1000
foreach shift 0.15 -0.15
  setplot const
  let vgp_shifted = vgp_set - $shift
  let vgn_shifted = vgn_set + $shift
  alter @vgps[dc] = $&vgp_shifted
  alter @vgns[dc] = $&vgn_shifted
  op
  let held = v(op) - v(on)
  echo "held output $&held V"
  ac dec 10 10 1meg
  let gain = db((v(op) - v(on))/(v(vgn) - v(vgp)))
  let gain_held = gain[0]
  set run = $curplot
  setplot const
  let value = {$run}.gain_held
  if value < worst
    let worst = value
  end
end
echo "gain_swing_db = $&worst"
.endc
.end
