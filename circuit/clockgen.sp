.subckt clockgen VDD VSS CLK BS PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB STROBE CHOP CHA CHAB CHB CHBB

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
* The choppers swap about 220 ns after phi1e rises (186 to 266 ns over the corners). By then
* the virtual grounds have settled from the phase-1 edges to within about 1 uV, and v1 still has
* more than 1.6 us to settle again before cs2 samples it. While chop is low the divider is held
* reset, with cha high and chb low, and the nand ignores the ramp.
* Xfdiv kicks the ramp by about 0.27 V once the nand switches, so that the nand leaves its
* high-gain region at once. A slow ramp there draws crossbar current, and it is where transient
* runs have stopped with 'timestep too small'.
xrdiv PHI1E DIVRAMP VSS rppd w=0.5u l=440u ; 229 kohm, swap delay with xcdiv
xcdiv DIVRAMP VSS cap_cmim w=26u l=26u ; 1 pF
xsdiv DIVB DIVRAMP PHI1E CHOP VDD VSS sg13g2_nand3_1 ; phi1e blocks it while the ramp falls
xidiv DIVCLK DIVB VDD VSS sg13g2_inv_1 ; divider clock
xfdiv DIVRAMP DIVCLK cap_cmim w=14u l=14u ; 0.3 pF, positive feedback
xdiv SWAP SWAPB DIVCLK SWAPB CHOP VDD VSS sg13g2_dfrbp_1 ; divide by two
xnora CHAI SWAP CHBL VDD VSS sg13g2_nor2_1 ; cha waits for chb to fall
xnorb CHBI SWAPB CHAL VDD VSS sg13g2_nor2_1 ; chb waits for cha to fall
xdela CHAL CHA VDD VSS sg13g2_dlygate4sd3_1 ; non-overlap from the loaded line itself, so the choppers never join vgp and vgn
xdelb CHBL CHB VDD VSS sg13g2_dlygate4sd3_1 ; as xdela
xchab CHAB CHAI VDD VSS sg13g2_inv_2 ; output chopper pmos gates
xcha CHA CHAB VDD VSS sg13g2_inv_2 ; both choppers' nmos gates
xchbb CHBB CHBI VDD VSS sg13g2_inv_2 ; as xchab
xchb CHB CHBB VDD VSS sg13g2_inv_2 ; as xcha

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
xwcha CHA VSS cparasitic c=15f ; to both choppers of the first integrator
xwchab CHAB VSS cparasitic c=15f ; as cha
xwchb CHB VSS cparasitic c=15f ; as cha
xwchbb CHBB VSS cparasitic c=15f ; as cha
.ends clockgen
