chopped first integrator with clock generator and bias, inputs at the common mode, 5 cycles
.param level=0 chop_rise=2.9u v1_start=0 v2_start=0
.include chop_stage.inc

.control
set num_threads=1
save v(v1p) v(v1n)
.include chop_drift.inc
echo "offset_uv = $&offset"
echo "ripple_mv = $&ripple"
.endc
.end
