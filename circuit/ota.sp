.subckt ota VDD VSS INP INN OUTP OUTN IBIAS VCMO CMC PHI1 PHI1B PHI2 PHI2B

* bias mirror from ibias
xmpb IBIAS IBIAS VDD VDD sg13_lv_pmos w=20u l=8u ; unit source, 1 ua, same length as the top sources
xmpt TAIL IBIAS VDD VDD sg13_lv_pmos w=100u l=8u ng=5 ; five units, 5 ua tail
xmpn VBN IBIAS VDD VDD sg13_lv_pmos w=20u l=8u ; 1 ua into the sink diode
xmnb VBN VBN VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; sink replica at sink density and length

* nmos cascode bias
xmpcn VCN IBIAS VDD VDD sg13_lv_pmos w=10u l=8u ; half unit, 0.5 ua
xmcna VCN VCN XN VSS sg13_lv_nmos w=5u l=2u ; cascode replica at half current
xmcnb XN VCN VSS VSS sg13_lv_nmos w=0.5u l=4u ; triode, sets sink drain headroom

* pmos cascode bias
xmncp VCP VBN VSS VSS sg13_lv_nmos w=4u l=8u ; 0.5 ua from the sink diode
xmcpa VCP VCP XP VDD sg13_lv_pmos w=10u l=1u ; cascode replica at half current
xmcpb XP VCP VDD VDD sg13_lv_pmos w=0.6u l=4u ; triode, sets source drain headroom

* input pair, four quarters a side for a common-centroid layout
* 160 um2 a side brings the pair's flicker under budget. Its gate capacitance at the virtual ground
* lowers the feedback factor and adds thermal noise, so the length stays at 1 um for gm.
xm1a FN INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion
xm1b FN INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion
xm1c FN INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion
xm1d FN INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion
xm2a FP INN TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion
xm2b FP INN TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion
xm2c FP INN TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion
xm2d FP INN TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4 ; weak inversion

* folding sinks
xmn1 FN VBN VSS VSS sg13_lv_nmos w=20u l=8u ng=5 ; fixed part, 2.5 ua, long for low gm against the pair
xmn2 FP VBN VSS VSS sg13_lv_nmos w=20u l=8u ng=5 ; fixed part, 2.5 ua, long for low gm against the pair
xmn3 FN CMC VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; cmfb part, 1 ua
xmn4 FP CMC VSS VSS sg13_lv_nmos w=8u l=8u ng=2 ; cmfb part, 1 ua

* cascodes
xmc1 OUTN VCN FN VSS sg13_lv_nmos w=10u l=2u ; weak inversion, low vdsat and high gm for the folding pole
xmc2 OUTP VCN FP VSS sg13_lv_nmos w=10u l=2u ; weak inversion, low vdsat and high gm for the folding pole
xmp3 OUTN VCP SN VDD sg13_lv_pmos w=20u l=1u ; weak inversion, low vdsat
xmp4 OUTP VCP SP VDD sg13_lv_pmos w=20u l=1u ; weak inversion, low vdsat

* top sources
xmp1 SN IBIAS VDD VDD sg13_lv_pmos w=20u l=8u ; unit, 1 ua, long for low gm against the pair
xmp2 SP IBIAS VDD VDD sg13_lv_pmos w=20u l=8u ; unit, 1 ua, long for low gm against the pair

* cmfb sense capacitors
* scaled with the 8 um cmfb sinks, whose gate capacitance at cmc would otherwise slow the rail start
xcsp OUTP CMC cap_cmim w=12.8u l=12.8u ; 250 ff
xcsn OUTN CMC cap_cmim w=12.8u l=12.8u ; 250 ff

* cmfb refresh capacitors
xcrp RTP RBP cap_cmim w=19.2u l=19.2u ; 560 ff, moves cmc a third of its error each cycle after a rail start
xcrn RTN RBN cap_cmim w=19.2u l=19.2u ; 560 ff

* refresh in phase 1
xs1n RTP PHI1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs1p RTP PHI1B VCMO VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg
xs2n RBP PHI1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs2p RBP PHI1B VBN VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg
xs3n RTN PHI1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs3p RTN PHI1B VCMO VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg
xs4n RBN PHI1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs4p RBN PHI1B VBN VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg

* transfer in phase 2
xs5n RTP PHI2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs5p RTP PHI2B OUTP VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg
xs6n RBP PHI2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs6p RBP PHI2B CMC VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg
xs7n RTN PHI2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs7p RTN PHI2B OUTN VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg
xs8n RBN PHI2 CMC VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum tg
xs8p RBN PHI2B CMC VDD sg13_lv_pmos w=0.5u l=0.13u ; minimum tg

.ends ota
