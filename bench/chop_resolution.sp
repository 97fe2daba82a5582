chopped first integrator with clock generator and bias, 20 uV differential input, 5 cycles
.param level=20u chop_rise=2.9u v1_start=0 v2_start=0
.include chop_stage.inc
.include chop_drift.inc
.end
