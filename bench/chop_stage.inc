* first integrator with clock generator and bias, chopped once chop rises, second integrator as load
* the including deck sets level (differential input), chop_rise, v1_start and v2_start
.include ../circuit/integrator1.sp
.include ../circuit/integrator2.sp
vdd vdd 0 {vdd}

* inputs at the common mode plus the level, both references at the midpoint so the dac adds nothing
vinp sp 0 {0.6 + level/2}
vinn sn 0 {0.6 - level/2}
rinp sp inp 1k
rinn sn inn 1k
vref rm 0 0.6
rrefp rm refp 100
rrefn rm refn 100
crefp refp 0 20p
crefn refn 0 20p

* clock, high in phase 1, and a bitstream that alternates as for a zero input
* Both bitstream edges come 20 ns after the clock edge, once phi2 has fallen. A falling edge at the
* clock edge itself switched the dac lines before phi2e opened, in one bitstream phase only, and
* moved the measured offset by about 75 uV.
vclk ck 0 pulse(0 {vdd} 0 2n 2n 1.951125u 3.90625u)
rclk ck clk 1k
vbs bss 0 pulse(0 {vdd} 20n 2n 2n 3.90225u 7.8125u)
rbs bss bs 1k

* mode input
* Chop starts low, so the divider leaves reset at a known state, with the choppers through. The
* decks raise it in phase 2, while the divider clock is low, so that the release from reset
* never meets a clock edge.
vchop chs 0 pwl(0 0 {chop_rise} 0 {chop_rise + 2n} {vdd})
rchop chs chop 1k

xbias vdd 0 ib1 ib2 vcmi vcmo bias
xclk vdd 0 clk bs phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb strobe chop cha chab chb chbb chia chib clockgen
xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 vg1p vg1n cmc1 v1p v1n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb cha chab chb chbb chia chib integrator1
xint2 vdd 0 v1p v1n refp refn vcmi vcmo ib2 vg2p vg2n cmc2 v2p v2n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb integrator2

* loop nodes held at their start levels for the first 1.5 us, while the bias starts
* Each hold is a current scaled by v(hold), so after release it is exactly zero. Cmc is held at the
* sink replica's gate, near its settled level. An output common mode that moves after release drags
* the virtual grounds through ci1, and cs1 brings them back by only about a seventh a cycle.
vhold hold 0 pwl(0 1 1.5u 1 1.51u 0)
bhold1 v1p 0 i=v(hold)*(v(v1p)-v(vcmo)-{v1_start/2})*0.1
bhold2 v1n 0 i=v(hold)*(v(v1n)-v(vcmo)+{v1_start/2})*0.1
bhold3 vg1p 0 i=v(hold)*(v(vg1p)-v(vcmi))*0.1
bhold4 vg1n 0 i=v(hold)*(v(vg1n)-v(vcmi))*0.1
bhold5 v2p 0 i=v(hold)*(v(v2p)-v(vcmo)-{v2_start/2})*0.1
bhold6 v2n 0 i=v(hold)*(v(v2n)-v(vcmo)+{v2_start/2})*0.1
bhold7 vg2p 0 i=v(hold)*(v(vg2p)-v(vcmi))*0.1
bhold8 vg2n 0 i=v(hold)*(v(vg2n)-v(vcmi))*0.1
bhold9 cmc1 0 i=v(hold)*(v(cmc1)-v(xint1.xota.vbn))*0.1
bhold10 cmc2 0 i=v(hold)*(v(cmc2)-v(xint2.xota.vbn))*0.1

* start state for uic, clock generator between phases and its delay capacitors empty
.ic v(vdd)={vdd} v(inp)={0.6 + level/2} v(inn)={0.6 - level/2} v(refp)=0.6 v(refn)=0.6
.ic v(vcmo)={vdd/2} v(xbias.xc2.1)={vdd/2} v(vcmi)={vdd/4} v(xbias.xc1.1)={vdd/4}
.ic v(v1p)={vdd/2 + v1_start/2} v(v1n)={vdd/2 - v1_start/2} v(vg1p)={vdd/4} v(vg1n)={vdd/4} v(cmc1)={vdd/4}
.ic v(xint1.ap)={vdd/2 + v1_start/2} v(xint1.an)={vdd/2 - v1_start/2} v(xint1.gp)={vdd/4} v(xint1.gn)={vdd/4}
.ic v(v2p)={vdd/2 + v2_start/2} v(v2n)={vdd/2 - v2_start/2} v(vg2p)={vdd/4} v(vg2n)={vdd/4} v(cmc2)={vdd/4}
.ic v(xclk.clkb)={vdd} v(phi1e)=0 v(phi2e)=0 v(xclk.late1)={vdd} v(xclk.late2)={vdd}
.ic v(xclk.slow1)=0 v(xclk.sharp1)={vdd} v(phi1)=0 v(phi1b)={vdd} v(strobe)=0
.ic v(xclk.slow2)=0 v(xclk.sharp2)={vdd} v(phi2)=0 v(phi2b)={vdd}
.ic v(xclk.ramp1)=0 v(xclk.ramp2)=0
.ic v(xclk.bsi)={vdd} v(dacpb)={vdd} v(dacp)=0 v(dacnb)={vdd} v(dacn)=0
.ic v(chop)=0 v(xclk.swap)=0 v(xclk.swapb)={vdd} v(xclk.chai)={vdd} v(xclk.chal)={vdd}
.ic v(xclk.chbi)=0 v(xclk.chbl)=0 v(cha)={vdd} v(chab)=0 v(chb)=0 v(chbb)={vdd}
.ic v(chia)={vdd} v(chib)=0 v(xclk.chad)={vdd} v(xclk.chbd)=0
