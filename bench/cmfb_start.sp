both integrators with bias and clock generator, outputs started at each rail, 20 cycles
.include ../circuit/integrator1.sp
.include ../circuit/integrator2.sp
vdd vdd 0 {vdd}

* input at the reference midpoint, reference from a buffer
vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k
rinn sn inn 1k
vrefp rp 0 0.85
vrefn rn 0 0.35
rrefp rp refp 100
rrefn rn refn 100
crefp refp 0 20p
crefn refn 0 20p

* clock, high in phase 1, and a bitstream that alternates as for a zero input
vclk ck 0 pulse(0 {vdd} 0 2n 2n 1.951125u 3.90625u)
rclk ck clk 1k
vbs bss 0 pulse(0 {vdd} 20n 2n 2n 3.88425u 7.8125u)
rbs bss bs 1k

* chopper off, held through
vchop chops 0 0
rchop chops chop 1k

xbias vdd 0 ib1 ib2 vcmi vcmo bias
xclk vdd 0 clk bs phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb strobe chop cha chab chb chbb chia chib clockgen
xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 vg1p vg1n cmc1 v1p v1n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb cha chab chb chbb chia chib integrator1
xint2 vdd 0 v1p v1n refp refn vcmi vcmo ib2 vg2p vg2n cmc2 v2p v2n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb integrator2
xcmp vdd 0 v2p v2n strobe bsc bscb comparator

* loop nodes held at the rail for the first 0.5 us
* Each hold is a current scaled by v(hold), so after release it is exactly zero
* and leaves no conductance on the node. high = 0 is the low rail, 1 the high rail.
.param high=0
vrail rail 0 {high*vdd}
vhold hold 0 pwl(0 1 0.5u 1 0.51u 0)
bhold1 v1p 0 i=v(hold)*(v(v1p)-v(rail))*0.1
bhold2 v1n 0 i=v(hold)*(v(v1n)-v(rail))*0.1
bhold3 vg1p 0 i=v(hold)*(v(vg1p)-v(rail))*0.1
bhold4 vg1n 0 i=v(hold)*(v(vg1n)-v(rail))*0.1
bhold5 cmc1 0 i=v(hold)*(v(cmc1)-v(rail))*0.1
bhold6 v2p 0 i=v(hold)*(v(v2p)-v(rail))*0.1
bhold7 v2n 0 i=v(hold)*(v(v2n)-v(rail))*0.1
bhold8 vg2p 0 i=v(hold)*(v(vg2p)-v(rail))*0.1
bhold9 vg2n 0 i=v(hold)*(v(vg2n)-v(rail))*0.1
bhold10 cmc2 0 i=v(hold)*(v(cmc2)-v(rail))*0.1

* start state for uic
* The loop capacitors' inner plates lie behind the kit's series resistor, out of
* reach of .ic, so the hold charges them in the first nanoseconds and the start
* is judged at release.
.ic v(v1p)={high*vdd} v(v1n)={high*vdd} v(vg1p)={high*vdd} v(vg1n)={high*vdd} v(cmc1)={high*vdd}
.ic v(xint1.ap)={high*vdd} v(xint1.an)={high*vdd} v(xint1.gp)={high*vdd} v(xint1.gn)={high*vdd}
.ic v(v2p)={high*vdd} v(v2n)={high*vdd} v(vg2p)={high*vdd} v(vg2n)={high*vdd} v(cmc2)={high*vdd}

* supply, references and the divider with its capacitor plates
.ic v(vdd)={vdd} v(inp)=0.6 v(inn)=0.6 v(refp)=0.85 v(refn)=0.35
.ic v(vcmo)={vdd/2} v(xbias.xc2.1)={vdd/2} v(vcmi)={vdd/4} v(xbias.xc1.1)={vdd/4}

* clock generator between phases with its delay capacitors empty, comparator reset
.ic v(xclk.clkb)={vdd} v(phi1e)=0 v(phi2e)=0 v(xclk.late1)={vdd} v(xclk.late2)={vdd}
.ic v(xclk.slow1)=0 v(xclk.sharp1)={vdd} v(phi1)=0 v(phi1b)={vdd} v(strobe)=0
.ic v(xclk.slow2)=0 v(xclk.sharp2)={vdd} v(phi2)=0 v(phi2b)={vdd}
.ic v(xclk.ramp1)=0 v(xclk.ramp2)=0
.ic v(xclk.bsi)={vdd} v(dacpb)={vdd} v(dacp)=0 v(dacnb)={vdd} v(dacn)=0

* divider in reset, choppers through
.ic v(chop)=0 v(xclk.swap)=0 v(xclk.swapb)={vdd} v(xclk.chai)={vdd} v(xclk.chal)={vdd} v(xclk.chbi)=0 v(xclk.chbl)=0
.ic v(cha)={vdd} v(chab)=0 v(chb)=0 v(chbb)={vdd} v(chia)={vdd} v(chib)=0 v(xclk.chad)={vdd} v(xclk.chbd)=0
.ic v(xcmp.outp)={vdd} v(xcmp.outn)={vdd} v(xcmp.drainp)={vdd} v(xcmp.drainn)={vdd} v(bsc)=0 v(bscb)={vdd}

.control
set num_threads=1
save v(v1p) v(v1n) v(vg1p) v(vg1n) v(v2p) v(v2n) v(vg2p) v(vg2n) v(vcmi) v(vcmo) v(rail)
foreach high 0 1
  alterparam high=$high
  reset
  tran 5n 78.1u 0 20n uic
  let out1 = (v(v1p) + v(v1n))/2
  let in1 = (v(vg1p) + v(vg1n))/2
  let out2 = (v(v2p) + v(v2n))/2
  let in2 = (v(vg2p) + v(vg2n))/2

  * start common modes, at the first point and at release
  let level = v(rail)[0]
  let first1 = out1[0]
  let first2 = in1[0]
  let first3 = out2[0]
  let first4 = in2[0]
  meas tran s1 find out1 at=0.51u
  meas tran s2 find in1 at=0.51u
  meas tran s3 find out2 at=0.51u
  meas tran s4 find in2 at=0.51u
  let start = 1000*abs(s1 - level)
  if 1000*abs(s2 - level) > start
    let start = 1000*abs(s2 - level)
  end
  if 1000*abs(s3 - level) > start
    let start = 1000*abs(s3 - level)
  end
  if 1000*abs(s4 - level) > start
    let start = 1000*abs(s4 - level)
  end

  * common-mode error after 20 cycles
  let o1 = out1 - v(vcmo)
  let i1 = in1 - v(vcmi)
  let o2 = out2 - v(vcmo)
  let i2 = in2 - v(vcmi)
  meas tran e1 find o1 at=78.09u
  meas tran e2 find i1 at=78.09u
  meas tran e3 find o2 at=78.09u
  meas tran e4 find i2 at=78.09u
  let worst = 1000*abs(e1)
  if 1000*abs(e2) > worst
    let worst = 1000*abs(e2)
  end
  if 1000*abs(e3) > worst
    let worst = 1000*abs(e3)
  end
  if 1000*abs(e4) > worst
    let worst = 1000*abs(e4)
  end

  echo "after 20 cycles: out1 $&e1 in1 $&e2 out2 $&e3 in2 $&e4 V from the common mode"
  if $high = 0
    echo "low-rail start at $&level V: first point out1 $&first1 in1 $&first2 out2 $&first3 in2 $&first4 V, release out1 $&s1 in1 $&s2 out2 $&s3 in2 $&s4 V"
    echo "start_error_low_mv = $&start"
    echo "cm_error_low_mv = $&worst"
  else
    echo "high-rail start at $&level V: first point out1 $&first1 in1 $&first2 out2 $&first3 in2 $&first4 V, release out1 $&s1 in1 $&s2 out2 $&s3 in2 $&s4 V"
    echo "start_error_high_mv = $&start"
    echo "cm_error_high_mv = $&worst"
  end
end
.endc
.end
