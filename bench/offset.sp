first integrator with clock generator and bias, inputs at the common mode, no reference step, 8 cycles
.include ../circuit/integrator1.sp
.include ../circuit/integrator2.sp
vdd vdd 0 {vdd}

* inputs at the common mode, both references at the midpoint so the dac adds no differential charge
vinp sp 0 0.6
vinn sn 0 0.6
rinp sp inp 1k
rinn sn inn 1k
vref rm 0 0.6
rrefp rm refp 100
rrefn rm refn 100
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

* second integrator as the load
xbias vdd 0 ib1 ib2 vcmi vcmo bias
xclk vdd 0 clk bs phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb strobe chop cha chab chb chbb chia chib clockgen
xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 vg1p vg1n cmc1 v1p v1n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb cha chab chb chbb chia chib integrator1
xint2 vdd 0 v1p v1n refp refn vcmi vcmo ib2 vg2p vg2n cmc2 v2p v2n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb integrator2

* loop nodes held at their common modes for the first 0.5 us, while the bias starts
* Each hold is a current scaled by v(hold), so after release it is exactly zero.
vhold hold 0 pwl(0 1 0.5u 1 0.51u 0)
bhold1 v1p 0 i=v(hold)*(v(v1p)-v(vcmo))*0.1
bhold2 v1n 0 i=v(hold)*(v(v1n)-v(vcmo))*0.1
bhold3 vg1p 0 i=v(hold)*(v(vg1p)-v(vcmi))*0.1
bhold4 vg1n 0 i=v(hold)*(v(vg1n)-v(vcmi))*0.1
bhold5 v2p 0 i=v(hold)*(v(v2p)-v(vcmo))*0.1
bhold6 v2n 0 i=v(hold)*(v(v2n)-v(vcmo))*0.1
bhold7 vg2p 0 i=v(hold)*(v(vg2p)-v(vcmi))*0.1
bhold8 vg2n 0 i=v(hold)*(v(vg2n)-v(vcmi))*0.1

* start state for uic, clock generator between phases and its delay capacitors empty
.ic v(vdd)={vdd} v(inp)=0.6 v(inn)=0.6 v(refp)=0.6 v(refn)=0.6
.ic v(vcmo)={vdd/2} v(xbias.xc2.1)={vdd/2} v(vcmi)={vdd/4} v(xbias.xc1.1)={vdd/4}
.ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(vg1p)={vdd/4} v(vg1n)={vdd/4} v(cmc1)={vdd/4}
.ic v(xint1.ap)={vdd/2} v(xint1.an)={vdd/2} v(xint1.gp)={vdd/4} v(xint1.gn)={vdd/4}
.ic v(v2p)={vdd/2} v(v2n)={vdd/2} v(vg2p)={vdd/4} v(vg2n)={vdd/4} v(cmc2)={vdd/4}
.ic v(xclk.clkb)={vdd} v(phi1e)=0 v(phi2e)=0 v(xclk.late1)={vdd} v(xclk.late2)={vdd}
.ic v(xclk.slow1)=0 v(xclk.sharp1)={vdd} v(phi1)=0 v(phi1b)={vdd} v(strobe)=0
.ic v(xclk.slow2)=0 v(xclk.sharp2)={vdd} v(phi2)=0 v(phi2b)={vdd}
.ic v(xclk.ramp1)=0 v(xclk.ramp2)=0
.ic v(xclk.bsi)={vdd} v(dacpb)={vdd} v(dacp)=0 v(dacnb)={vdd} v(dacn)=0
.ic v(chop)=0 v(xclk.swap)=0 v(xclk.swapb)={vdd} v(xclk.chai)={vdd} v(xclk.chal)={vdd} v(xclk.chbi)=0 v(xclk.chbl)=0
.ic v(cha)={vdd} v(chab)=0 v(chb)=0 v(chbb)={vdd} v(chia)={vdd} v(chib)=0 v(xclk.chad)={vdd} v(xclk.chbd)=0

.control
set num_threads=1
save v(v1p) v(v1n)
tran 5n 33.1u 0 20n uic

* differential output late in phase 1 of cycles 3 to 9
* Six cycles are an even count, so the dac's alternating injection cancels.
let diff = v(v1p) - v(v1n)
let drift = vector(7)
let k = 0
while k < 7
  let tsample = (k + 2)*3.90625u + 1.8u
  meas tran sample find diff at=$&tsample
  let drift[k] = sample
  let k = k + 1
end
echo "differential output, cycles 3 to 9: $&drift V"

* Cs1/Ci1 = 1/5
let slope = (drift[6] - drift[0])/6
let offset = 1000*5*slope
echo "offset_mv = $&offset"
.endc
.end
