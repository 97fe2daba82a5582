* incremental gain against differential output, frozen in phase 2
* The 10 Gohm network holds the differential output at minus the source difference, so each
* shift of the sources moves the held output by twice the shift. Past the clipping level the output
* stops following and the gain collapses, which marks the clip.
.control
set num_threads=1
.include frozen_levels.inc
delete all
save op on vgp vgn cmc vcmo
set phase = 2
.include freeze.inc
echo "op_cm_error_mv = $&cm_error_max"

* driven through the reference, as in phase 2 the dac plates sit on it
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180

setplot const
let vgp_centre = vgp_set
let vgn_centre = vgn_set
foreach shift 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45 -0.025 -0.05 -0.075 -0.1 -0.125 -0.15 -0.175 -0.2 -0.225 -0.25 -0.275 -0.3 -0.325 -0.35 -0.375 -0.4 -0.425 -0.45
  setplot const
  let vgp_shifted = vgp_centre - $shift
  let vgn_shifted = vgn_centre + $shift
  alter @vgps[dc] = $&vgp_shifted
  alter @vgns[dc] = $&vgn_shifted
  op
  let held = v(op) - v(on)
  set run = $curplot
  setplot const
  let held_point = {$run}.held
  destroy $run
  ac lin 1 10 10
  let gain = mag((v(op) - v(on))/(v(vgn) - v(vgp)))
  let gain_point = gain
  set run = $curplot
  setplot const
  let gain_value = {$run}.gain_point
  echo "gain_point = $&held_point $&gain_value"
  destroy $run
end
.endc
