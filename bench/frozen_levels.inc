* levels of the clocked integrator, for the 10 Gohm sources of its frozen phases
save v(op) v(on) v(lp) v(ln) v(cmc) v(vgp) v(vgn) v(vcmo) v(vdd) vdd#branch
tran 2n 46.875u 0 10n
meas tran cmc_ph1 find v(cmc) at=44.891875u
meas tran vgp_ph1 find v(vgp) at=44.891875u
meas tran vgn_ph1 find v(vgn) at=44.891875u
meas tran op_ph1 find v(op) at=44.891875u
meas tran on_ph1 find v(on) at=44.891875u
meas tran lp_ph1 find v(lp) at=44.891875u
meas tran ln_ph1 find v(ln) at=44.891875u
meas tran cmc_ph2 find v(cmc) at=46.845u
meas tran vgp_ph2 find v(vgp) at=46.845u
meas tran vgn_ph2 find v(vgn) at=46.845u
meas tran op_ph2 find v(op) at=46.845u
meas tran on_ph2 find v(on) at=46.845u
meas tran lp_ph2 find v(lp) at=46.845u
meas tran ln_ph2 find v(ln) at=46.845u
meas tran supply find v(vdd) at=46.845u
set clocked_run = $curplot
setplot const
let cm_error_max = 0
let hi = {$clocked_run}.supply
let out_target_1 = ({$clocked_run}.op_ph1 + {$clocked_run}.on_ph1)/2
let out_target_2 = ({$clocked_run}.op_ph2 + {$clocked_run}.on_ph2)/2
let vgp_target_1 = {$clocked_run}.vgp_ph1
let vgn_target_1 = {$clocked_run}.vgn_ph1
let vgp_target_2 = {$clocked_run}.vgp_ph2
let vgn_target_2 = {$clocked_run}.vgn_ph2

* each node is tied by equal resistors to its source and to the load-side outputs, so solve for the
* source. The load side stands in the sums, because a crossed output chopper joins lp to on.
let cmc_1 = 3*{$clocked_run}.cmc_ph1 - {$clocked_run}.lp_ph1 - {$clocked_run}.ln_ph1
let vgp_1 = 2*{$clocked_run}.vgp_ph1 - {$clocked_run}.lp_ph1
let vgn_1 = 2*{$clocked_run}.vgn_ph1 - {$clocked_run}.ln_ph1
let cmc_2 = 3*{$clocked_run}.cmc_ph2 - {$clocked_run}.lp_ph2 - {$clocked_run}.ln_ph2
let vgp_2 = 2*{$clocked_run}.vgp_ph2 - {$clocked_run}.lp_ph2
let vgn_2 = 2*{$clocked_run}.vgn_ph2 - {$clocked_run}.ln_ph2
