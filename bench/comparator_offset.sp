comparator input offset by a binary search over single decisions, after a decision of each sign

.param period=3.90625u

* supplies
vsupply VDD 0 {vdd}
vload VDDLOAD 0 {vdd}

* strobe as the clock generator gives it
vstrobe STROBESRC 0 pulse(0 {vdd} 100n 2n 2n {period/2-2n} {period})
rstrobe STROBESRC STROBE 1k

* inputs at vcmo through the ota output resistance and node capacitance
* The prior source forces the first decision and is gone 100 ns after the first strobe falls,
* so the second decision sees the trial input alone. The prior is set per search.
vcommon CM 0 {vdd/2}
vtrialp TRIALP CM 0
vtrialn TRIALN CM 0
vpriorp INPSRC TRIALP pwl(0 0 1u 0)
vpriorn INNSRC TRIALN pwl(0 0 1u 0)
rinp INPSRC INP 100k
rinn INNSRC INN 100k
cinp INP 0 20f
cinn INN 0 20f

xcomparator VDD 0 INP INN STROBE BS BSB comparator

* clock generator and decimator inputs
xgatebs GATEBS 0 BS VDDLOAD 0 sg13g2_nand2_1
xinvbs INVBS BS VDDLOAD 0 sg13g2_inv_1
xdecbs DECBS BS VDDLOAD 0 sg13g2_inv_1
xdecbsb DECBSB BSB VDDLOAD 0 sg13g2_inv_1

.ic v(BS)=0

.control
set num_threads=1
save v(VDD) v(BS)

* search state lives in the const plot, each run's measures in its own
setplot const
let first_read = 300n
let second_read = 3.90625u + 300n
let valid = 1
let flip_after_low = 0
let flip_after_high = 0

* search after a prior decision of -1, then of +1
* The prior of 300 mV outweighs any trial, and it ends 100 ns after the first strobe falls.
let side = 0
while side < 2
  let prior_half = 150m*(2*side - 1)
  let prior_half_n = -prior_half
  alter @vpriorp[pwl] = [ 0 $&prior_half 2.05625u $&prior_half 2.06125u 0 ]
  alter @vpriorn[pwl] = [ 0 $&prior_half_n 2.05625u $&prior_half_n 2.06125u 0 ]

  * both ends of the bracket first, then 11 halvings of 256 mV leave 125 uV
  let low = -128m
  let high = 128m
  let step = 0
  while step < 13
    let trial = (low + high)/2
    if step = 0
      let trial = low
    end
    if step = 1
      let trial = high
    end
    let trial_half = trial/2
    let trial_half_n = -trial/2
    alter @vtrialp[dc] = $&trial_half
    alter @vtrialn[dc] = $&trial_half_n
    tran 2n 4.3u 0 10n
    meas tran forced find v(BS) at=$&const.first_read
    meas tran decided find v(BS) at=$&const.second_read
    let forced_one = forced gt v(VDD)[0]/2
    let decided_one = decided gt v(VDD)[0]/2
    set run = $curplot
    setplot const
    let forced_one = {$run}.forced_one
    let decided_one = {$run}.decided_one
    destroy $run
    if forced_one <> side
      let valid = 0
    end
    if step = 0
      if decided_one
        let valid = 0
      end
    end
    if step = 1
      if decided_one = 0
        let valid = 0
      end
    end
    if step > 1
      if decided_one
        let high = trial
      else
        let low = trial
      end
    end
    let step = step + 1
  end
  if side = 0
    let flip_after_low = 1000*(low + high)/2
  else
    let flip_after_high = 1000*(low + high)/2
  end
  let side = side + 1
end

* offset is the differential input INP - INN at which the decision flips, mean over both priors
if valid
  let offset = (flip_after_low + flip_after_high)/2
  let hysteresis = flip_after_low - flip_after_high
  echo "flip after -1: $&flip_after_low mV, after +1: $&flip_after_high mV"
  echo "hysteresis_mv = $&hysteresis"
  echo "offset_mv = $&offset"
else
  echo "a forced decision or an end of the bracket was wrong, no offset"
end
.endc
.end
