output chopper's on-resistance at every level within vcmo plus or minus 0.17 V
vdd vdd 0 {vdd}

* chopper phases, through
vcha cha 0 {vdd}
vchab chab 0 0
vchb chb 0 0
vchbb chbb 0 {vdd}
xchout vdd 0 ap an bp bn cha chab chb chbb chopper_output

* each side 0.5 mV above and below its level, so that every switch carries 1 mV
vap ap 0 {vdd/2}
van an 0 {vdd/2}
vbp bp 0 {vdd/2}
vbn bn 0 {vdd/2}

.control
set num_threads=1
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
destroy $run
let worst = 0
let worst_level = 0

* 5 mV steps, one output rising as the other falls, in both chopper states
foreach state 1 2
  if $state = 2
    alter vcha dc = 0
    alter vchab dc = $&supply
    alter vchb dc = $&supply
    alter vchbb dc = 0
  end
  let step = 0
  while step < 69
    setplot const
    let high = supply/2 - 0.17 + 0.005*step
    let low = supply - high
    let high_a = high + 0.5m
    let high_b = high - 0.5m
    let low_a = low + 0.5m
    let low_b = low - 0.5m
    alter vap dc = $&high_a
    alter van dc = $&low_a
    if $state = 1
      alter vbp dc = $&high_b
      alter vbn dc = $&low_b
    else
      alter vbn dc = $&high_b
      alter vbp dc = $&low_b
    end
    op
    set run = $curplot
    setplot const
    let ron_p = 1m/abs({$run}.vap#branch)
    let ron_n = 1m/abs({$run}.van#branch)
    destroy $run
    if ron_p > worst
      let worst = ron_p
      let worst_level = high
    end
    if ron_n > worst
      let worst = ron_n
      let worst_level = low
    end
    let step = step + 1
  end
end

let ron_max_kohm = worst/1000
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_max_level_v = $&worst_level"
.endc
.end
