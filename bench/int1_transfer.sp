first integrator's charge per cycle against dc input, -0.5 to +0.5 V differential
.include ../circuit/integrator1.sp
vdd vdd 0 {vdd}

* input levels, 0.6 V common mode, 1 kohm per side
* Each level is held for two cycles with decisions +1 then -1, so the dac charge cancels, and the
* opposite level follows at once. The positioning cycles before each pair put v1 at -x/5, so every
* window takes v1 from -x/5 to +x/5 through -0.1 V, and the amplifier's share of the step is
* constant or odd in x. Every window also follows a -1 decision, because the charge of a cycle
* carries a small share of the decision before it. The level changes 40 ns before phase 1.
vlevel level 0 pwl(0 0
+ 42.92875u 0 42.93875u -0.5 46.835u -0.5 46.845u 0.5 54.6475u 0.5 54.6575u -0.5
+ 62.46u -0.5 62.47u -0.4 66.36625u -0.4 66.37625u 0.4 74.17875u 0.4 74.18875u -0.4
+ 85.8975u -0.4 85.9075u 0.3 93.71u 0.3 93.72u -0.3
+ 101.5225u -0.3 101.5325u -0.4 105.42875u -0.4 105.43875u 0.2 113.24125u 0.2 113.25125u -0.2
+ 121.05375u -0.2 121.06375u -0.4 124.96u -0.4 124.97u 0.1 132.7725u 0.1 132.7825u -0.1
+ 140.585u -0.1 140.595u -0.4 144.49125u -0.4 144.50125u 0)
binp sp 0 v=0.6+v(level)/2
binn sn 0 v=0.6-v(level)/2
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0

* reference from a low-impedance buffer
vrefp rp 0 0.85
vrefn rn 0 0.35
rrefp rp refp 100 noisy=0
rrefn rn refn 100 noisy=0
crefp refp 0 20p
crefn refn 0 20p

* clock, high in phase 1
vclk ck 0 pulse(0 {vdd} 0 2n 2n 1.951125u 3.90625u)
rclk ck clk 1k noisy=0

* decisions 20 ns after each rising edge, alternating from +1 in cycle 0, with an extra -1 in
* each positioning cycle from cycle 16
vbs bss 0 pwl(0 {vdd}
+ 3.92625u {vdd} 3.92825u 0 7.8325u 0 7.8345u {vdd} 11.73875u {vdd} 11.74075u 0 15.645u 0 15.647u {vdd}
+ 19.55125u {vdd} 19.55325u 0 23.4575u 0 23.4595u {vdd} 27.36375u {vdd} 27.36575u 0 31.27u 0 31.272u {vdd}
+ 35.17625u {vdd} 35.17825u 0 39.0825u 0 39.0845u {vdd} 42.98875u {vdd} 42.99075u 0 46.895u 0 46.897u {vdd}
+ 50.80125u {vdd} 50.80325u 0 54.7075u 0 54.7095u {vdd} 58.61375u {vdd} 58.61575u 0
+ 66.42625u 0 66.42825u {vdd} 70.3325u {vdd} 70.3345u 0 74.23875u 0 74.24075u {vdd} 78.145u {vdd} 78.147u 0
+ 85.9575u 0 85.9595u {vdd} 89.86375u {vdd} 89.86575u 0 93.77u 0 93.772u {vdd} 97.67625u {vdd} 97.67825u 0
+ 105.48875u 0 105.49075u {vdd} 109.395u {vdd} 109.397u 0 113.30125u 0 113.30325u {vdd} 117.2075u {vdd} 117.2095u 0
+ 125.02u 0 125.022u {vdd} 128.92625u {vdd} 128.92825u 0 132.8325u 0 132.8345u {vdd} 136.73875u {vdd} 136.74075u 0
+ 144.55125u 0 144.55325u {vdd} 148.4575u {vdd} 148.4595u 0)
rbs bss bs 1k noisy=0

* chopper off, held through
vchop chops 0 0
rchop chops chop 1k noisy=0

xbias vdd 0 ib1 ib2 vcmi vcmo bias
xclk vdd 0 clk bs phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb strobe chop cha chab chb chbb chia chib clockgen
xint1 vdd 0 inp inn refp refn vcmi vcmo ib1 vg1p vg1n cmc1 v1p v1n phi1 phi1b phi1e phi2 phi2b phi2e dacp dacpb dacn dacnb cha chab chb chbb chia chib integrator1

* the second integrator's sampling branch as the load on v1
vlp v1p lp 0
vln v1n ln 0
.include next_sampling.inc
xwv1p v1p 0 cparasitic c=15f
xwv1n v1n 0 cparasitic c=15f

* outputs held at vcmo for the first 0.5 us, while the bias starts
* The virtual grounds are held at vcmi until phase 1 of cycle 6, by when the common-mode feedback
* has settled. Released earlier, they take the output's common-mode step through Ci1, and Cs1 then
* works it off over about seven cycles, which drifts the zero-input step by several uV.
vhold hold 0 pwl(0 1 0.5u 1 0.51u 0)
vholdvg holdvg 0 pwl(0 1 23.94u 1 23.95u 0)
bhold1 v1p 0 i=v(hold)*(v(v1p)-v(vcmo))*0.1
bhold2 v1n 0 i=v(hold)*(v(v1n)-v(vcmo))*0.1
bhold3 vg1p 0 i=v(holdvg)*(v(vg1p)-v(vcmi))*0.1
bhold4 vg1n 0 i=v(holdvg)*(v(vg1n)-v(vcmi))*0.1

* start state for uic
.ic v(vdd)={vdd} v(inp)=0.6 v(inn)=0.6 v(refp)=0.85 v(refn)=0.35
.ic v(vcmo)={vdd/2} v(xbias.xc2.1)={vdd/2} v(vcmi)={vdd/4} v(xbias.xc1.1)={vdd/4}
.ic v(v1p)={vdd/2} v(v1n)={vdd/2} v(vg1p)={vdd/4} v(vg1n)={vdd/4} v(cmc1)={vdd/4}
.ic v(xint1.ap)={vdd/2} v(xint1.an)={vdd/2} v(xint1.gp)={vdd/4} v(xint1.gn)={vdd/4}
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
tran 5n 152.3u 0 10n uic

* v1 late in phase 2 before and after each two-cycle window
* In phase 1, v1 also carries a feedthrough of the input being sampled (about -7e-5 of it at tt),
* so it is read 60 ns before phase 1, after the last transfer and before the next level is applied.
* Echo keeps six digits, so the step per cycle is printed less its ideal x/5, in uV.
let diff = v(v1p) - v(v1n)
compose windows values 8 12 14 17 19 22 24 27 29 32 34 37
compose levels values 0 0.5 (-0.5) 0.4 (-0.4) 0.3 (-0.3) 0.2 (-0.2) 0.1 (-0.1) 0
let k = 0
while k < length(windows)
  let before_time = (windows[k] - 0.015)*3.90625u
  let after_time = before_time + 2*3.90625u
  meas tran before find diff at=$&before_time
  meas tran after find diff at=$&after_time
  let x = levels[k]
  let deviation = 1e6*((after - before)/2 - x/5)
  echo "transfer_point = $&x $&deviation"
  let k = k + 1
end
.endc
.end
