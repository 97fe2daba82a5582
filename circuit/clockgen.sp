.subckt clockgen VDD VSS CLK BS PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB STROBE CHOP CHA CHAB CHB CHBB CHIA CHIB

* clock input
xclkb CLKB CLK VDD VSS sg13g2_inv_1 ; phase 1 request, one gate load on the clock

* non-overlap latch
xearly1 PHI1E CLKB LATE2 VDD VSS sg13g2_nor2_2 ; drives phi1e itself, double width for its edge
xearly2 PHI2E CLK LATE1 VDD VSS sg13g2_nor2_2 ; as xearly1

* phase 1 delay and drivers
xr1 PHI1E SLOW1 VSS rppd w=0.5u l=110u ; 57 kohm, early lead with xc1
xc1 SLOW1 VSS cap_cmim w=11.5u l=11.5u ; 200 fF, tau 11 ns
xs1 SHARP1 SLOW1 VDD VSS sg13g2_inv_1 ; squares the rc ramp
xphi1 PHI1 SHARP1 VDD VSS sg13g2_inv_2 ; 150 fF load
xphi1b PHI1B PHI1 VDD VSS sg13g2_inv_2 ; one gate delay behind phi1
xstrobe STROBE SHARP1 VDD VSS sg13g2_inv_1 ; in step with phi1, light load

* phase 2 delay and drivers
xr2 PHI2E SLOW2 VSS rppd w=0.5u l=110u ; as xr1
xc2 SLOW2 VSS cap_cmim w=11.5u l=11.5u ; as xc1
xs2 SHARP2 SLOW2 VDD VSS sg13g2_inv_1 ; as xs1
xphi2 PHI2 SHARP2 VDD VSS sg13g2_inv_2 ; 100 fF load and both dac gates
xphi2b PHI2B PHI2 VDD VSS sg13g2_inv_2 ; as xphi1b

* non-overlap delay
* The ramp is squared before it reaches the nor, because a slow nor input
* gives a slow early phase edge.
xr3 PHI1B RAMP1 VSS rppd w=0.5u l=125u ; 64 kohm, non-overlap with xc3
xc3 RAMP1 VSS cap_cmim w=16.3u l=16.3u ; 400 fF, tau 26 ns
xl1 LATE1 RAMP1 VDD VSS sg13g2_inv_1 ; squares the ramp
xr4 PHI2B RAMP2 VSS rppd w=0.5u l=125u ; as xr3
xc4 RAMP2 VSS cap_cmim w=16.3u l=16.3u ; as xc3
xl2 LATE2 RAMP2 VDD VSS sg13g2_inv_1 ; as xl1

* dac gating
xbsi BSI BS VDD VSS sg13g2_inv_1 ; bsb from bs, one load on the comparator
xdacpb DACPB PHI2 BS VDD VSS sg13g2_nand2_1 ; 75 fF load
xdacp DACP DACPB VDD VSS sg13g2_inv_1 ; 75 fF load
xdacnb DACNB PHI2 BSI VDD VSS sg13g2_nand2_1 ; as xdacpb
xdacn DACN DACNB VDD VSS sg13g2_inv_1 ; as xdacp

* chopper phases
* The divider is clocked about 215 ns after phi1e rises (180 to 290 ns over the corners). By then
* the virtual grounds have settled from the phase-1 edges to within about 1 uV, and v1 still has
* more than 1.6 us to settle again before cs2 samples it. The delay is ten rc stages (tau 26 ns),
* each ramp about as fast as the non-overlap ramps above. A single 300 ns ramp stopped runs with
* 'timestep too small' and once toggled the divider in the simulation without a clock edge.
* While phi1e is low every stage is held in its start-of-phase-1 state, so the ramps return in
* phase 2 without switching. While chop is low the divider is held reset, with cha high and chb
* low, and the chain stays still.
xphi1en PHI1EN PHI1E VDD VSS sg13g2_inv_1 ; holds the even stages
xrd1 PHI1E DRAMP1 VSS rppd w=0.5u l=250u ; 128 kohm, one stage with xcd1
xcd1 DRAMP1 VSS cap_cmim w=11.5u l=11.5u ; 200 fF, tau 26 ns
xsd1 DSTEP1 DRAMP1 PHI1E CHOP VDD VSS sg13g2_nand3_1 ; squares the ramp
xrd2 DSTEP1 DRAMP2 VSS rppd w=0.5u l=250u ; as xrd1
xcd2 DRAMP2 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd2 DSTEP2 DRAMP2 PHI1EN VDD VSS sg13g2_nor2_1 ; as xsd1
xrd3 DSTEP2 DRAMP3 VSS rppd w=0.5u l=250u ; as xrd1
xcd3 DRAMP3 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd3 DSTEP3 DRAMP3 PHI1E VDD VSS sg13g2_nand2_1 ; as xsd1
xrd4 DSTEP3 DRAMP4 VSS rppd w=0.5u l=250u ; as xrd1
xcd4 DRAMP4 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd4 DSTEP4 DRAMP4 PHI1EN VDD VSS sg13g2_nor2_1 ; as xsd1
xrd5 DSTEP4 DRAMP5 VSS rppd w=0.5u l=250u ; as xrd1
xcd5 DRAMP5 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd5 DSTEP5 DRAMP5 PHI1E VDD VSS sg13g2_nand2_1 ; as xsd1
xrd6 DSTEP5 DRAMP6 VSS rppd w=0.5u l=250u ; as xrd1
xcd6 DRAMP6 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd6 DSTEP6 DRAMP6 PHI1EN VDD VSS sg13g2_nor2_1 ; as xsd1
xrd7 DSTEP6 DRAMP7 VSS rppd w=0.5u l=250u ; as xrd1
xcd7 DRAMP7 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd7 DSTEP7 DRAMP7 PHI1E VDD VSS sg13g2_nand2_1 ; as xsd1
xrd8 DSTEP7 DRAMP8 VSS rppd w=0.5u l=250u ; as xrd1
xcd8 DRAMP8 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd8 DSTEP8 DRAMP8 PHI1EN VDD VSS sg13g2_nor2_1 ; as xsd1
xrd9 DSTEP8 DRAMP9 VSS rppd w=0.5u l=250u ; as xrd1
xcd9 DRAMP9 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd9 DSTEP9 DRAMP9 PHI1E VDD VSS sg13g2_nand2_1 ; as xsd1
xrd10 DSTEP9 DRAMP10 VSS rppd w=0.5u l=250u ; as xrd1
xcd10 DRAMP10 VSS cap_cmim w=11.5u l=11.5u ; as xcd1
xsd10 DSTEP10 DRAMP10 PHI1EN VDD VSS sg13g2_nor2_1 ; as xsd1
xbdiv DIVCLK DSTEP10 VDD VSS sg13g2_buf_2 ; a sharp clock edge for the flip-flop, whose toggle on the nor's slower edge stopped runs with 'timestep too small'
xdiv SWAP SWAPB DIVCLK SWAPB CHOP VDD VSS sg13g2_dfrbp_1 ; divide by two

* Both choppers take the same phases, the input chopper's nested about the output chopper's: chia
* falls before the output chopper opens and rises after it has closed, and chib the same. The
* input gates then float while the output chopper swaps, so the output's swap does not move charge
* between the virtual grounds and the gates at the instant an input switch opens or closes, an
* instant that each switch's own threshold shifts (design note: input chopper timing).
xnora CHAI SWAP CHBL VDD VSS sg13g2_nor2_1 ; cha waits for chb to fall
xnorb CHBI SWAPB CHAL VDD VSS sg13g2_nor2_1 ; chb waits for cha to fall
xdela CHAL CHA VDD VSS sg13g2_dlygate4sd3_1 ; non-overlap from the loaded line itself, so the output chopper never joins outp and outn
xdelb CHBL CHB VDD VSS sg13g2_dlygate4sd3_1 ; as xdela
xleada CHAD CHAI VDD VSS sg13g2_dlygate4sd3_1 ; the output chopper opens after the input chopper
xleadb CHBD CHBI VDD VSS sg13g2_dlygate4sd3_1 ; as xleada
xchab CHAB CHAD VDD VSS sg13g2_inv_2 ; output chopper pmos gates
xcha CHA CHAB VDD VSS sg13g2_inv_2 ; output chopper nmos gates
xchbb CHBB CHBD VDD VSS sg13g2_inv_2 ; as xchab
xchb CHB CHBB VDD VSS sg13g2_inv_2 ; as xcha
xchia CHIA CHAI CHAL VDD VSS sg13g2_and2_1 ; input chopper: falls with chai, rises once cha has risen
xchib CHIB CHBI CHBL VDD VSS sg13g2_and2_1 ; as xchia

* wire estimates
xwphi1 PHI1 VSS cparasitic c=30f ; to both switchcaps and both otas
xwphi1b PHI1B VSS cparasitic c=30f ; as phi1
xwphi2 PHI2 VSS cparasitic c=20f ; fewer switches than phase 1
xwphi2b PHI2B VSS cparasitic c=20f ; as phi2
xwphi1e PHI1E VSS cparasitic c=15f ; virtual-ground switches only
xwphi2e PHI2E VSS cparasitic c=15f ; as phi1e
xwdacp DACP VSS cparasitic c=15f ; dac switches of both switchcaps
xwdacpb DACPB VSS cparasitic c=15f ; as dacp
xwdacn DACN VSS cparasitic c=15f ; as dacp
xwdacnb DACNB VSS cparasitic c=15f ; as dacp
xwstrobe STROBE VSS cparasitic c=5f ; short run to the comparator
xwcha CHA VSS cparasitic c=15f ; to the output chopper of the first integrator
xwchab CHAB VSS cparasitic c=15f ; as cha
xwchb CHB VSS cparasitic c=15f ; as cha
xwchbb CHBB VSS cparasitic c=15f ; as cha
xwchia CHIA VSS cparasitic c=15f ; to the input chopper, beside cha
xwchib CHIB VSS cparasitic c=15f ; as chia
.ends clockgen
