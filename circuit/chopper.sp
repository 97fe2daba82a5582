* through on CHA (AP to BP, AN to BN), crossed on CHB (AP to BN, AN to BP)

* input chopper, at the virtual grounds near vcmi
.subckt chopper_input VSS AP AN BP BN CHA CHB
xtp AP CHA BP VSS sg13_lv_nmos w=1u l=0.13u ; nmos alone at 0.3 V, residual offset grows with sqrt(wl)
xtn AN CHA BN VSS sg13_lv_nmos w=1u l=0.13u ; as xtp
xcp AP CHB BN VSS sg13_lv_nmos w=1u l=0.13u ; as xtp
xcn AN CHB BP VSS sg13_lv_nmos w=1u l=0.13u ; as xtp
.ends

* output chopper, at vcmo plus or minus the output swing
.subckt chopper_output VDD VSS AP AN BP BN CHA CHAB CHB CHBB
xtp1 AP CHA BP VSS sg13_lv_nmos w=16u l=0.13u ; tg at mid supply, where both halves are weakest
xtp2 AP CHAB BP VDD sg13_lv_pmos w=32u l=0.13u ; twice the nmos for mobility
xtn1 AN CHA BN VSS sg13_lv_nmos w=16u l=0.13u ; as xtp1
xtn2 AN CHAB BN VDD sg13_lv_pmos w=32u l=0.13u ; as xtp2
xcp1 AP CHB BN VSS sg13_lv_nmos w=16u l=0.13u ; as xtp1
xcp2 AP CHBB BN VDD sg13_lv_pmos w=32u l=0.13u ; as xtp2
xcn1 AN CHB BP VSS sg13_lv_nmos w=16u l=0.13u ; as xtp1
xcn2 AN CHBB BP VDD sg13_lv_pmos w=32u l=0.13u ; as xtp2
.ends
