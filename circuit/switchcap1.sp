.subckt switchcap1 VDD VSS INP INN REFP REFN VCMI VGP VGN OUTP OUTN PHI1 PHI1B PHI1E PHI2E DACP DACPB DACN DACNB

* input sampling, p side
xsp1 INP PHI1 BP VSS sg13_lv_nmos w=4u l=0.13u ; tg under 50 kohm at 0.6 V, ss 1.08 V
xsp2 INP PHI1B BP VDD sg13_lv_pmos w=8u l=0.13u ; twice the nmos for mobility

* input sampling, n side
xsn1 INN PHI1 BN VSS sg13_lv_nmos w=4u l=0.13u ; as p side
xsn2 INN PHI1B BN VDD sg13_lv_pmos w=8u l=0.13u ; as p side

* reference dac, p side
xdp1 BP DACP REFP VSS sg13_lv_nmos w=1u l=0.13u ; nmos weak at 0.85 V, kept small
xdp2 BP DACPB REFP VDD sg13_lv_pmos w=4u l=0.13u ; pmos passes 0.85 V
xdp3 BP DACN REFN VSS sg13_lv_nmos w=4u l=0.13u ; nmos passes 0.35 V
xdp4 BP DACNB REFN VDD sg13_lv_pmos w=1u l=0.13u ; pmos weak at 0.35 V, kept small

* reference dac, n side
xdn1 BN DACP REFN VSS sg13_lv_nmos w=4u l=0.13u ; nmos passes 0.35 V
xdn2 BN DACPB REFN VDD sg13_lv_pmos w=1u l=0.13u ; pmos weak at 0.35 V, kept small
xdn3 BN DACN REFP VSS sg13_lv_nmos w=1u l=0.13u ; nmos weak at 0.85 V, kept small
xdn4 BN DACNB REFP VDD sg13_lv_pmos w=4u l=0.13u ; pmos passes 0.85 V

* virtual-ground side
xtp1 TP PHI1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ; 0.3 V level, nmos alone
xtp2 TP PHI2E VGP VSS sg13_lv_nmos w=2u l=0.13u ; ron far below 1/(beta gm)
xtn1 TN PHI1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ; as p side
xtn2 TN PHI2E VGN VSS sg13_lv_nmos w=2u l=0.13u ; as p side

* sampling capacitors, 0.5 pF units, top plate to virtual ground
xcsp1 TP BP cap_cmim w=18.2u l=18.2u ; cs1 1.0 pF in two units
xcsp2 TP BP cap_cmim w=18.2u l=18.2u
xcsn1 TN BN cap_cmim w=18.2u l=18.2u ; cs1 1.0 pF in two units
xcsn2 TN BN cap_cmim w=18.2u l=18.2u

* integrating capacitors, ten units a side, a1 = 1/5
xcip1 VGP OUTP cap_cmim w=18.2u l=18.2u ; ci1 5.0 pF, same unit as cs1
xcip2 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip3 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip4 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip5 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip6 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip7 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip8 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip9 VGP OUTP cap_cmim w=18.2u l=18.2u
xcip10 VGP OUTP cap_cmim w=18.2u l=18.2u
xcin1 VGN OUTN cap_cmim w=18.2u l=18.2u ; ci1 5.0 pF, same unit as cs1
xcin2 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin3 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin4 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin5 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin6 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin7 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin8 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin9 VGN OUTN cap_cmim w=18.2u l=18.2u
xcin10 VGN OUTN cap_cmim w=18.2u l=18.2u
.ends
