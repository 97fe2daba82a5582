* input-referred drift and fs/2 ripple of the chopped first integrator, inside the deck's .control
* leaves offset (uV) and ripple (mV, the crossed cycles' displacement)
tran 15.625n 17.5u 0 20n uic

* A run stopped by the step control still fills the grid below with zeros, so its last time
* point is checked first.
let tend = time[length(time) - 1]
if tend < 17.5u - 1n
  echo "error: the run ended at $&tend s"
  quit 1
end

* v1 late in phase 1 of cycles 3 to 5, on a grid of 250 points a cycle
linearize v(v1p) v(v1n)
let diff = v(v1p) - v(v1n)
let level = vector(3)
let k = 0
while k < 3
  let level[k] = diff[(k + 2)*250 + 115]
  let k = k + 1
end
echo "differential output, cycles 3 to 5: $&level V"

* drift from cycles 3 to 5, which share the through state
* One whole chopper period, so the offset of either state cancels. Cs1/Ci1 = 1/5.
let slope = (level[2] - level[0])/2
let offset = 1e6*5*slope

* ripple as the crossed state's displacement from the drift, half its peak-to-peak
let step = level[1] - (level[0] + level[2])/2
let ripple = 1000*step/2
