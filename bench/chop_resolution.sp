chopped first integrator with clock generator and bias, 0 and 20 uV differential input, 5 cycles each
.param level=0 chop_rise=2.9u v1_start=0 v2_start=0
.include chop_stage.inc

.control
set num_threads=1
save v(v1p) v(v1n)
.include chop_drift.inc
set zero = "$&offset"

* the known input, recovered as the difference, so the residual offset drops out
alterparam level=20u
reset
.include chop_drift.inc
let recovered = offset - $zero
let error = abs(recovered - 20)
let size = abs(ripple)
echo "recovered_uv = $&recovered"
echo "error_uv = $&error"
echo "ripple_mv = $&size"
.endc
.end
