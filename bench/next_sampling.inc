* the second integrator's sampling branch, as the kit devices that it presents to lp and ln: the v1
* gates, Cs2, the bottom-plate gates to vcmo and the top-plate switches, with its virtual grounds at
* vcmi as the benches tie them. Nothing else of that network touches v1, and a drawn-core bench
* then holds no undrawn cell.
xlp1 lp phi1 lbp 0 sg13_lv_nmos w=1u l=0.13u
xlp2 lp phi1b lbp vdd sg13_lv_pmos w=2u l=0.13u
xlp3 lbp phi2 vcmo 0 sg13_lv_nmos w=1u l=0.13u
xlp4 lbp phi2b vcmo vdd sg13_lv_pmos w=2u l=0.13u
xlpc ltp lbp cap_cmim w=12.85u l=12.85u
xlp5 ltp phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u
xlp6 ltp phi2e vcmi 0 sg13_lv_nmos w=1u l=0.13u
xlpw lbp 0 cparasitic c=8f
xln1 ln phi1 lbn 0 sg13_lv_nmos w=1u l=0.13u
xln2 ln phi1b lbn vdd sg13_lv_pmos w=2u l=0.13u
xln3 lbn phi2 vcmo 0 sg13_lv_nmos w=1u l=0.13u
xln4 lbn phi2b vcmo vdd sg13_lv_pmos w=2u l=0.13u
xlnc ltn lbn cap_cmim w=12.85u l=12.85u
xln5 ltn phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u
xln6 ltn phi2e vcmi 0 sg13_lv_nmos w=1u l=0.13u
xlnw lbn 0 cparasitic c=8f
