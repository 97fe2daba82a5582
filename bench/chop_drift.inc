* input-referred drift and fs/2 ripple of the chopped first integrator, inside the deck's .control
* leaves offset (uV) and ripple (mV, the crossed cycles' displacement)
* step limit 10 ns, because with 20 ns some runs stopped with 'timestep too small' where the nand
* of the divider clock switches (design note: chopper swap after the phase-1 transients)
tran 15.625n 25.3u 0 10n uic

* A run stopped by the step control still fills the grid below with zeros, so its last time
* point is checked first.
let tend = time[length(time) - 1]
if tend < 25.3u - 1n
  echo "error: the run ended at $&tend s"
  quit 1
end

* v1 late in phase 1 of cycles 3 to 7, on a grid of 250 points a cycle
linearize v(v1p) v(v1n)
let diff = v(v1p) - v(v1n)
let level = vector(5)
let k = 0
while k < 5
  let level[k] = diff[(k + 2)*250 + 115]
  let k = k + 1
end
echo "differential output, cycles 3 to 7: $&level V"

* drift from cycles 3 to 7, which share the through state
* Two whole chopper periods, so the offset of either state cancels. Cs1/Ci1 = 1/5.
let slope = (level[4] - level[0])/4
let offset = 1e6*5*slope

* ripple as the crossed state's displacement from the drift, half its peak-to-peak
let step = (level[1] + level[3])/2 - (level[0] + 2*level[2] + level[4])/4
let ripple = 1000*step/2
