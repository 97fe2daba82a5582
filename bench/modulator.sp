rufsdm modulator, dc differential input through 1 kohm per side
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuit/integrator1.sp
.include $ROOT/circuit/integrator2.sp
.include $ROOT/circuit/rufsdm.sp

* The charge floor of the step control goes from 10 to 30 fC, so that the switches' and gates'
* small nodes stop setting the step at every clock edge; the loop's capacitors hold charges above
* it, whose tolerance stays at reltol. 100 fC, looser reltol or trtol ended runs with 'timestep too
* small' (design note: run time of the modulator deck).
.options chgtol=3e-14

* supply ramp, so that bias and common-mode loops start as at power-up
vdd vdd 0 pwl(0 0 1u {vdd})

* input at 0.6 V common mode, 1 kohm per side
.param level=$LEVEL
vinp sp 0 {0.6 + level / 2}
vinn sn 0 {0.6 - level / 2}
rinp sp inp 1k noisy=0
rinn sn inn 1k noisy=0

* pin load: 0.25 pF of the kit's analog pad cell, 0.15 pF of bond pad and routing
cpinp inp 0 0.4p
cpinn inn 0 0.4p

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

* mode input with the supply: chop = 0 holds the choppers through, 1 chops from power-up
.param chop=$CHOP
vchop chops 0 pwl(0 0 1u {chop*vdd})
rchop chops chop 1k noisy=0

xdut vdd 0 clk chop inp inn refp refn bs rufsdm
xload bsload bs vdd 0 sg13g2_inv_1


.control
set num_threads=1
save v(bs) i(vdd) v(xdut.v1p) v(xdut.v1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vcmi) v(xdut.vcmo) v(xdut.cha)
* 200 cycles on a grid of 64 points a cycle, which holds every phase end; power over cycles 21 to 200
tran 61.03515625n 781.25u 0 40n uic
* step counts, which unlike seconds do not depend on the machine
rusage tranpoints traniter
meas tran supply_avg avg i(vdd) from=78.125u to=781.25u
linearize v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vcmi) v(xdut.vcmo) v(xdut.cha)
wrdata modulator_nodes.txt v(bs) v(xdut.v1p) v(xdut.v1n) v(xdut.vg1p) v(xdut.vg1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vcmi) v(xdut.vcmo) v(xdut.cha)
.endc
.end
