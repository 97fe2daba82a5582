clockgen transient with comparator and phase-line loads

.param period=3.90625u

* supply and clock
vsupply VDD 0 {vdd}
vclock CLKSRC 0 pulse(0 {vdd} {period/2} 5n 5n {period/2-5n} {period})
rclock CLKSRC CLK 1k

* chop low to 1.25 periods, high to 7.75, then low again
* It falls in phase 1 after an odd count of swaps, so that the reset swaps the choppers back
* outside the clocked timing.
vchop CHOPSRC 0 pwl(0 0 {1.25*period} 0 {1.25*period+5n} {vdd} {7.75*period} {vdd} {7.75*period+5n} 0)
rchop CHOPSRC CHOP 1k

* clock generator
xclockgen VDD 0 CLK BS PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB STROBE CHOP CHA CHAB CHB CHBB CHIA CHIB clockgen

* switch gate loads
cphi1 PHI1 0 120f
cphi1b PHI1B 0 120f
cphi2 PHI2 0 80f
cphi2b PHI2B 0 80f
cphi1e PHI1E 0 60f
cphi2e PHI2E 0 60f
cdacp DACP 0 60f
cdacpb DACPB 0 60f
cdacn DACN 0 60f
cdacnb DACNB 0 60f

* chopper gate loads, the gate charge of each chopper over the supply
ccha CHA 0 15f
cchab CHAB 0 30f
cchb CHB 0 15f
cchbb CHBB 0 30f
cchia CHIA 0 2f
cchib CHIB 0 2f

* comparator on a slow differential sine, ota-like source
vcommon CM 0 {vdd/2}
vdiffp INPSRC CM sin(0 10m 55k)
vdiffn INNSRC CM sin(0 -10m 55k)
rinp INPSRC INP 100k
rinn INNSRC INN 100k
cinp INP 0 20f
cinn INN 0 20f
xcomparator VDD 0 INP INN STROBE BS BSB comparator

* decimator inputs
xloadbs BSLOAD BS VDD 0 sg13g2_inv_1
xloadbsb BSBLOAD BSB VDD 0 sg13g2_inv_1

.ic v(BS)=0

.control
set num_threads=1
save v(VDD) v(PHI1) v(PHI1B) v(PHI1E) v(PHI2) v(PHI2B) v(PHI2E) v(DACP) v(DACN) v(STROBE) v(BS)
save v(CHOP) v(CHA) v(CHAB) v(CHB) v(CHBB) v(CHIA) v(CHIB)
tran 5n 35.15625u

let period = 3.90625u
let vhalf = v(VDD)[0]/2
let vlow = 0.1*v(VDD)[0]
let vhigh = 0.9*v(VDD)[0]
let valid = 1
let overlap_min = 1
let overlap_max = -1
let lead_min = 1
let lead_max = -1
let edge_max = 0
let skew_max = 0

* phase boundaries, first cycle skipped
let k = 1
while k < 6
  let tfall = k*period
  let trise = k*period + period/2

  * phase 1 to phase 2
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let t6 = -1
  meas tran t1 when v(PHI1)=$&vhalf fall=1 td=$&tfall > /dev/null
  meas tran t2 when v(PHI1E)=$&vhalf fall=1 td=$&tfall > /dev/null
  meas tran t3 when v(PHI1B)=$&vhalf rise=1 td=$&tfall > /dev/null
  meas tran t4 when v(PHI2)=$&vhalf rise=1 td=$&tfall > /dev/null
  meas tran t5 when v(PHI2E)=$&vhalf rise=1 td=$&tfall > /dev/null
  meas tran t6 when v(PHI2B)=$&vhalf fall=1 td=$&tfall > /dev/null
  if (t1 lt 0) | (t2 lt 0) | (t3 lt 0) | (t4 lt 0) | (t5 lt 0) | (t6 lt 0)
    let valid = 0
  end
  let last_off = t1
  if t2 gt last_off
    let last_off = t2
  end
  if t3 gt last_off
    let last_off = t3
  end
  let first_on = t4
  if t5 lt first_on
    let first_on = t5
  end
  if t6 lt first_on
    let first_on = t6
  end
  let gap = first_on - last_off
  let lead = t1 - t2
  let skew = abs(t3 - t1)
  if abs(t6 - t4) gt skew
    let skew = abs(t6 - t4)
  end
  if skew gt skew_max
    let skew_max = skew
  end
  if gap lt overlap_min
    let overlap_min = gap
  end
  if gap gt overlap_max
    let overlap_max = gap
  end
  if lead lt lead_min
    let lead_min = lead
  end
  if lead gt lead_max
    let lead_max = lead
  end

  * phase 2 to phase 1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let t6 = -1
  meas tran t1 when v(PHI2)=$&vhalf fall=1 td=$&trise > /dev/null
  meas tran t2 when v(PHI2E)=$&vhalf fall=1 td=$&trise > /dev/null
  meas tran t3 when v(PHI2B)=$&vhalf rise=1 td=$&trise > /dev/null
  meas tran t4 when v(PHI1)=$&vhalf rise=1 td=$&trise > /dev/null
  meas tran t5 when v(PHI1E)=$&vhalf rise=1 td=$&trise > /dev/null
  meas tran t6 when v(PHI1B)=$&vhalf fall=1 td=$&trise > /dev/null
  if (t1 lt 0) | (t2 lt 0) | (t3 lt 0) | (t4 lt 0) | (t5 lt 0) | (t6 lt 0)
    let valid = 0
  end
  let last_off = t1
  if t2 gt last_off
    let last_off = t2
  end
  if t3 gt last_off
    let last_off = t3
  end
  let first_on = t4
  if t5 lt first_on
    let first_on = t5
  end
  if t6 lt first_on
    let first_on = t6
  end
  let gap = first_on - last_off
  let lead = t1 - t2
  let skew = abs(t3 - t1)
  if abs(t6 - t4) gt skew
    let skew = abs(t6 - t4)
  end
  if skew gt skew_max
    let skew_max = skew
  end
  if gap lt overlap_min
    let overlap_min = gap
  end
  if gap gt overlap_max
    let overlap_max = gap
  end
  if lead lt lead_min
    let lead_min = lead
  end
  if lead gt lead_max
    let lead_max = lead
  end

  let k = k + 1
end

* slowest edge, one full cycle
let tstart = 3*period
foreach line PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E STROBE
  let tr = -1
  let tf = -1
  meas tran tr trig v($line) val=$&vlow rise=1 td=$&tstart targ v($line) val=$&vhigh rise=1 td=$&tstart > /dev/null
  meas tran tf trig v($line) val=$&vhigh fall=1 td=$&tstart targ v($line) val=$&vlow fall=1 td=$&tstart > /dev/null
  if (tr le 0) | (tf le 0)
    let valid = 0
  end
  if tr gt edge_max
    let edge_max = tr
  end
  if tf gt edge_max
    let edge_max = tf
  end
end

* dac lines together or during phase 1
let phase1 = (v(PHI1) gt vhalf) | (v(PHI1E) gt vhalf) | (v(PHI1B) lt vhalf)
let dacp_on = v(DACP) gt vhalf
let dacn_on = v(DACN) gt vhalf
let bad = (dacp_on & dacn_on) | ((dacp_on | dacn_on) & phase1)
let points = length(bad)
let glitches = floor(mean(bad[1,points-1] gt bad[0,points-2])*(points-1) + 0.5) + bad[0]

* bs must have toggled both ways for the gating to count
let bs_high = v(BS) gt vhalf
let bs_rises = floor(mean(bs_high[1,points-1] gt bs_high[0,points-2])*(points-1) + 0.5)
let bs_falls = floor(mean(bs_high[1,points-1] lt bs_high[0,points-2])*(points-1) + 0.5)
if (bs_rises lt 1) | (bs_falls lt 1)
  let valid = 0
  echo "bs did not toggle both ways"
end

if valid
  let overlap_min_ns = overlap_min*1e9
  let overlap_max_ns = overlap_max*1e9
  let lead_min_ns = lead_min*1e9
  let lead_max_ns = lead_max*1e9
  let edge_max_ns = edge_max*1e9
  let skew_max_ns = skew_max*1e9
  echo "nonoverlap_min_ns = $&overlap_min_ns"
  echo "nonoverlap_max_ns = $&overlap_max_ns"
  echo "early_lead_min_ns = $&lead_min_ns"
  echo "early_lead_max_ns = $&lead_max_ns"
  echo "edge_max_ns = $&edge_max_ns"
  echo "complement_skew_max_ns = $&skew_max_ns"
  echo "dac_glitches = $&glitches"
else
  echo "a measure failed, no figures"
end

* chopper phases, swapped as phase 1 starts in cycles 1 to 7 while chop is high
* Each swap is timed at half supply on all four lines: the off side is the old phase falling and its
* complement rising, the on side the new phase rising and its complement falling.
let chop_valid = 1
let chop_gap_min = 1
let chop_after_min = 1
let chop_end_max = -1
let chop_before_min = 1
let lead_min = 1
let lag_min = 1
let vlo = 0.1*v(VDD)[0]
let vhi = 0.9*v(VDD)[0]
let k = 1
while k < 9
  let ta = -1
  let tab = -1
  let tb = -1
  let tbb = -1
  if k < 8
    * clocked swap, in which cha falls in the odd cycles
    let tstart = (k + 0.5)*period - 0.2u
    let t2e = -1
    let t1e = -1
    let t1end = -1
    meas tran t2e when v(PHI2E)=$&vhalf fall=1 td=$&tstart > /dev/null
    meas tran t1e when v(PHI1E)=$&vhalf rise=1 td=$&tstart > /dev/null
    meas tran t1end when v(PHI1E)=$&vhalf fall=1 td=$&tstart > /dev/null
  else
    * the reset's swap back, when chop falls in phase 1
    let tstart = 7.75*period
    let t2e = 0
    let t1e = 0
    let t1end = 0
  end
  meas tran ta when v(CHA)=$&vhalf cross=1 td=$&tstart > /dev/null
  meas tran tab when v(CHAB)=$&vhalf cross=1 td=$&tstart > /dev/null
  meas tran tb when v(CHB)=$&vhalf cross=1 td=$&tstart > /dev/null
  meas tran tbb when v(CHBB)=$&vhalf cross=1 td=$&tstart > /dev/null
  if (ta lt 0) | (tab lt 0) | (tb lt 0) | (tbb lt 0) | (t2e lt 0) | (t1e lt 0) | (t1end lt 0)
    let chop_valid = 0
  end

  * nesting: the input chopper's opening phase is down to 10 % before either output phase that
  * opens has left its rail by 10 %, and its closing phase leaves 10 % only after both output
  * phases that close are within 10 % of their rail
  let tin_open = -1
  let tin_close = -1
  let t_off_n = -1
  let t_off_p = -1
  let t_on_n = -1
  let t_on_p = -1
  if k % 2 = 0
    meas tran tin_open when v(CHIB)=$&vlo fall=1 td=$&tstart > /dev/null
    meas tran tin_close when v(CHIA)=$&vlo rise=1 td=$&tstart > /dev/null
    meas tran t_off_n when v(CHB)=$&vhi fall=1 td=$&tstart > /dev/null
    meas tran t_off_p when v(CHBB)=$&vlo rise=1 td=$&tstart > /dev/null
    meas tran t_on_n when v(CHA)=$&vhi rise=1 td=$&tstart > /dev/null
    meas tran t_on_p when v(CHAB)=$&vlo fall=1 td=$&tstart > /dev/null
  else
    meas tran tin_open when v(CHIA)=$&vlo fall=1 td=$&tstart > /dev/null
    meas tran tin_close when v(CHIB)=$&vlo rise=1 td=$&tstart > /dev/null
    meas tran t_off_n when v(CHA)=$&vhi fall=1 td=$&tstart > /dev/null
    meas tran t_off_p when v(CHAB)=$&vlo rise=1 td=$&tstart > /dev/null
    meas tran t_on_n when v(CHB)=$&vhi rise=1 td=$&tstart > /dev/null
    meas tran t_on_p when v(CHBB)=$&vlo fall=1 td=$&tstart > /dev/null
  end
  if (tin_open lt 0) | (tin_close lt 0) | (t_off_n lt 0) | (t_off_p lt 0) | (t_on_n lt 0) | (t_on_p lt 0)
    let chop_valid = 0
  end
  let out_first = t_off_n
  if t_off_p lt out_first
    let out_first = t_off_p
  end
  let out_last = t_on_n
  if t_on_p gt out_last
    let out_last = t_on_p
  end
  if out_first - tin_open lt lead_min
    let lead_min = out_first - tin_open
  end
  if tin_close - out_last lt lag_min
    let lag_min = tin_close - out_last
  end
  if k % 2 = 0
    let off_last = tb
    if tbb gt off_last
      let off_last = tbb
    end
    let on_first = ta
    if tab lt on_first
      let on_first = tab
    end
  else
    let off_last = ta
    if tab gt off_last
      let off_last = tab
    end
    let on_first = tb
    if tbb lt on_first
      let on_first = tbb
    end
  end
  let first_edge = ta
  let last_edge = ta
  foreach edge tab tb tbb
    if $edge lt first_edge
      let first_edge = $edge
    end
    if $edge gt last_edge
      let last_edge = $edge
    end
  end
  if on_first - off_last lt chop_gap_min
    let chop_gap_min = on_first - off_last
  end
  if k < 8
    if first_edge - t2e lt chop_after_min
      let chop_after_min = first_edge - t2e
    end
    if last_edge - t1e gt chop_end_max
      let chop_end_max = last_edge - t1e
    end
    if t1end - last_edge lt chop_before_min
      let chop_before_min = t1end - last_edge
    end
  end
  let k = k + 1
end

* any time that both sides conduct, and the levels while chop is low
let side_a = (v(CHA) gt vhalf) | (v(CHAB) lt vhalf)
let side_b = (v(CHB) gt vhalf) | (v(CHBB) lt vhalf)
let both = side_a & side_b
let points = length(both)
let chop_overlaps = floor(mean(both[1,points-1] gt both[0,points-2])*(points-1) + 0.5) + both[0]
let chop_low = (time lt 1.25*period) | (time gt 8.25*period)
let cha_low_min = vecmin(v(CHA) + 10*(1 - chop_low))
let chb_low_max = vecmax(v(CHB)*chop_low)
let chia_low_min = vecmin(v(CHIA) + 10*(1 - chop_low))
let chib_low_max = vecmax(v(CHIB)*chop_low)

if chop_valid
  let chop_gap_ns = chop_gap_min*1e9
  let chop_after_ns = chop_after_min*1e9
  let chop_end_ns = chop_end_max*1e9
  let chop_before_ns = chop_before_min*1e9
  let lead_ns = lead_min*1e9
  let lag_ns = lag_min*1e9
  echo "chop_nonoverlap_ns = $&chop_gap_ns"
  echo "chop_after_phi2e_ns = $&chop_after_ns"
  echo "chop_swap_end_ns = $&chop_end_ns"
  echo "chop_before_phi1_end_ns = $&chop_before_ns"
  echo "chop_overlaps = $&chop_overlaps"
  echo "chop_low_cha_min_v = $&cha_low_min"
  echo "chop_low_chb_max_v = $&chb_low_max"
  echo "chop_input_lead_ns = $&lead_ns"
  echo "chop_input_lag_ns = $&lag_ns"
  echo "chop_low_chia_min_v = $&chia_low_min"
  echo "chop_low_chib_max_v = $&chib_low_max"
else
  echo "a chopper measure failed, no chopper figures"
end
.endc
.end
