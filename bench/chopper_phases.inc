* chopper phases of the first integrator, static, through (cha high)
vcha chas 0 {vdd}
vchab chabs 0 0
vchb chbs 0 0
vchbb chbbs 0 {vdd}
rcha chas cha 100 noisy=0
rchab chabs chab 100 noisy=0
rchb chbs chb 100 noisy=0
rchbb chbbs chbb 100 noisy=0
