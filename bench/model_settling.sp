both integrators through large steps, with clock generator, bias and comparator
.include ../circuit/integrator1.sp
.include ../circuit/integrator2.sp
vdd vdd 0 {vdd}

* input steps, 0.6 V common mode, 1 kohm per side
* Cycles 0 to 19 hold the input at zero while the decisions alternate, so that the amplifiers' input
* common mode, which leaves VCMI when the start-up hold lets go and returns by about a seventh a
* cycle, is back within a few millivolts of where the modulator holds it. Over cycles 20 to 27 the
* input is +0.25, +0.25, -0.25, -0.25, -0.25, -0.25, +0.25, +0.25 V (and stays at +0.25 V) and
* the decision -1, +1, -1, +1, -1, +1, +1, -1. Input, decision and a constant are orthogonal over
* the eight cycles, and so are the next cycle's input, the decision and a constant, so that the fit
* separates the input and reference coefficients, the offset and the steps at the end of phase 2.
* v1 moves through 0.15, 0.10, 0.15, 0, 0.05, -0.10, -0.15 and 0 V (four steps of 0.15 V for the
* settling figures, four of 0.05 V), v2 within 0.1 V of zero. The input changes in phase 2, while
* its gates are off.
vinp sp 0 pwl(0 0.6 76.6u 0.6 76.61u 0.725 84.4u 0.725 84.41u 0.475 100u 0.475 100.01u 0.725)
vinn sn 0 pwl(0 0.6 76.6u 0.6 76.61u 0.475 84.4u 0.475 84.41u 0.725 100u 0.725 100.01u 0.475)
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0

* reference from a low-impedance buffer
vrefp rp 0 0.85
vrefn rn 0 0.35
rrefp rp refp 100 noisy=0
rrefn rn refn 100 noisy=0
crefp refp 0 20p
crefn refn 0 20p

* clock, high in phase 1; decisions +1 and -1 in turn over cycles 0 to 19, then -1 +1 -1 +1 -1 +1 +1 -1,
* each 20 ns after the rising edge that starts the cycle
vclk ck 0 pulse(0 {vdd} 0 2n 2n 1.951125u 3.90625u)
rclk ck clk 1k noisy=0
vbs bss 0 pwl(0 {vdd} 3.92625u {vdd} 3.92825u 0 7.83250u 0 7.83450u {vdd} 11.73875u {vdd} 11.74075u
+ 0 15.64500u 0 15.64700u {vdd} 19.55125u {vdd} 19.55325u 0 23.45750u 0 23.45950u {vdd} 27.36375u
+ {vdd} 27.36575u 0 31.27000u 0 31.27200u {vdd} 35.17625u {vdd} 35.17825u 0 39.08250u 0 39.08450u
+ {vdd} 42.98875u {vdd} 42.99075u 0 46.89500u 0 46.89700u {vdd} 50.80125u {vdd} 50.80325u 0
+ 54.70750u 0 54.70950u {vdd} 58.61375u {vdd} 58.61575u 0 62.52000u 0 62.52200u {vdd} 66.42625u
+ {vdd} 66.42825u 0 70.33250u 0 70.33450u {vdd} 74.23875u {vdd} 74.24075u 0 82.05125u 0 82.05325u
+ {vdd} 85.95750u {vdd} 85.95950u 0 89.86375u 0 89.86575u {vdd} 93.77000u {vdd} 93.77200u 0
+ 97.67625u 0 97.67825u {vdd} 105.48875u {vdd} 105.49075u 0)
rbs bss bs 1k noisy=0

* chopper off, held through
vchop chops 0 0
rchop chops chop 1k noisy=0

xbias vdd 0 ib1 ib2 vcmi vcmo bias
xclk vdd 0 clk bs phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb strobe chop cha chab chb chbb chia chib clockgen
xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 vg1p vg1n cmc1 v1p v1n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb cha chab chb chbb chia chib integrator1
xint2 vdd 0 v1p v1n refp refn vcmi vcmo ib2 vg2p vg2n cmc2 v2p v2n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb integrator2
xcmp vdd 0 v2p v2n strobe bsc bscb comparator

* wire estimates of the top level
xwv1p v1p 0 cparasitic c=15f
xwv1n v1n 0 cparasitic c=15f
xwv2p v2p 0 cparasitic c=10f
xwv2n v2n 0 cparasitic c=10f

* loop nodes held at their common modes for the first 0.5 us, while the bias starts
vhold hold 0 pwl(0 1 0.5u 1 0.51u 0)
bhold1 v1p 0 i=v(hold)*(v(v1p)-v(vcmo))*0.1
bhold2 v1n 0 i=v(hold)*(v(v1n)-v(vcmo))*0.1
bhold3 vg1p 0 i=v(hold)*(v(vg1p)-v(vcmi))*0.1
bhold4 vg1n 0 i=v(hold)*(v(vg1n)-v(vcmi))*0.1
bhold5 v2p 0 i=v(hold)*(v(v2p)-v(vcmo))*0.1
bhold6 v2n 0 i=v(hold)*(v(v2n)-v(vcmo))*0.1
bhold7 vg2p 0 i=v(hold)*(v(vg2p)-v(vcmi))*0.1
bhold8 vg2n 0 i=v(hold)*(v(vg2n)-v(vcmi))*0.1

* start state for uic
.ic v(vdd)={vdd} v(inp)=0.6 v(inn)=0.6 v(refp)=0.85 v(refn)=0.35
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
.ic v(xcmp.outp)={vdd} v(xcmp.outn)={vdd} v(xcmp.drainp)={vdd} v(xcmp.drainn)={vdd} v(bsc)=0 v(bscb)={vdd}

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(phi2e) v(vdd)
* 28 cycles and the next phase 1. A step limit of 40 ns gave the same coefficients, steps and
* settling figures as 5 ns at tt (design note: common mode of the settling bench), in 40 % fewer points.
tran 5n 111.33u 0 40n uic
wrdata settling.txt v(v1p) v(v1n) v(v2p) v(v2n) v(phi2e) v(vdd)
.endc
.end
