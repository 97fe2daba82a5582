first integrator with clock generator and bias, chop raised while running, 7 cycles
* v1 starts at 0.33 V, its swing at the overload level, so the first swap moves each output far.
* v2 starts low so that it stays within its swing while it integrates that v1.
.param level=0 chop_rise=2.9u v1_start=0.33 v2_start=-0.4
.include chop_stage.inc

.control
set num_threads=1
save v(v1p) v(v1n)
tran 15.625n 25.3u 0 20n uic

* A run stopped by the step control still fills the grid below with zeros, so its last time
* point is checked first.
let tend = time[length(time) - 1]
if tend < 25.3u - 1n
  echo "error: the run ended at $&tend s"
  quit 1
end

* largest v1 from the start of cycle 2, which holds the first swap
let v1 = v(v1p) - v(v1n)
let excursion = vecmax(abs(v1)*(time ge 3.90625u))
echo "excursion_v = $&excursion"

* v1 late in phase 1 of cycles 2 to 7, on a grid of 250 points a cycle
* Chop rises in phase 2 of cycle 1 and the first swap is in cycle 2, so even cycles are crossed
* and odd ones through.
linearize v(v1p) v(v1n)
let diff = v(v1p) - v(v1n)
let level = vector(6)
let k = 0
while k < 6
  let level[k] = diff[(k + 1)*250 + 115]
  let k = k + 1
end
echo "differential output, cycles 2 to 7: $&level V"

* new steady drift from cycles 4 to 7, each chopper state on a line of its own
let slope = (level[4] - level[2] + level[5] - level[3])/4
let crossed = (level[2] + level[4])/2
let through = (level[3] + level[5])/2
let drift = 1e6*5*slope
echo "drift_uv = $&drift"

* cycles from the chop edge until every later sample is within the band of its line
let band = 5u
let deviation = vector(6)
let settle = 1
let k = 0
while k < 6
  let cycle = k + 2
  if cycle % 2 = 0
    let deviation[k] = level[k] - crossed - slope*(cycle - 5)
  else
    let deviation[k] = level[k] - through - slope*(cycle - 6)
  end
  if abs(deviation[k]) > band
    let settle = cycle
  end
  let k = k + 1
end
let deviation_uv = 1e6*deviation
echo "deviation from the steady lines, cycles 2 to 7: $&deviation_uv uV"
let band_uv = 1e6*band
echo "band_uv = $&band_uv"
echo "settle_cycles = $&settle"
.endc
.end
