* through on CHA (AP to BP, AN to BN), crossed on CHB (AP to BN, AN to BP)

* input chopper, nmos alone at vcmi
.subckt chopper_input VSS AP AN BP BN CHA CHB
xtp AP CHA BP VSS sg13_lv_nmos w=0.5u l=0.13u ; about 9 uV of residual offset, 2.3 to 5.8 kohm against the pair's 1 pF
xtn AN CHA BN VSS sg13_lv_nmos w=0.5u l=0.13u ; as xtp
xcp AP CHB BN VSS sg13_lv_nmos w=0.5u l=0.13u ; as xtp
xcn AN CHB BP VSS sg13_lv_nmos w=0.5u l=0.13u ; as xtp
.ends

* output chopper, at vcmo plus or minus 0.17 V
* Each finger is at most 10 um wide, because the kit's pmos gives less current at 32 um a finger
* than at 10 um. The resistance is held even about vcmo, because a resistance that differs
* between the two outputs moves v1 at each phase change by an amount that grows with v1.
.subckt chopper_output VDD VSS AP AN BP BN CHA CHAB CHB CHBB
xtp1 AP CHA BP VSS sg13_lv_nmos w=4.5u l=0.13u ; with xtp2 9.3 kohm at worst at 1.08 V and -20 C
xtp2 AP CHAB BP VDD sg13_lv_pmos w=13u l=0.13u ng=2 ; balances xtp1 about vcmo, so that both outputs see the same resistance
xtn1 AN CHA BN VSS sg13_lv_nmos w=4.5u l=0.13u ; as xtp1
xtn2 AN CHAB BN VDD sg13_lv_pmos w=13u l=0.13u ng=2 ; as xtp2
xcp1 AP CHB BN VSS sg13_lv_nmos w=4.5u l=0.13u ; as xtp1
xcp2 AP CHBB BN VDD sg13_lv_pmos w=13u l=0.13u ng=2 ; as xtp2
xcn1 AN CHB BP VSS sg13_lv_nmos w=4.5u l=0.13u ; as xtp1
xcn2 AN CHBB BP VDD sg13_lv_pmos w=13u l=0.13u ng=2 ; as xtp2
.ends
