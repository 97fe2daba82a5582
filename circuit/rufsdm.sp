.subckt rufsdm VDD VSS CLK CHOP INP INN REFP REFN BS
xbias VDD VSS IB1 IB2 VCMI VCMO bias
xclk VDD VSS CLK BS PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB STROBE CHOP CHA CHAB CHB CHBB CHIA CHIB clockgen
xint1 VDD VSS INP INN REFP REFN VCMI VCMO IB1 VG1P VG1N CMC1 V1P V1N PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB CHA CHAB CHB CHBB CHIA CHIB integrator1
xint2 VDD VSS V1P V1N REFP REFN VCMI VCMO IB2 VG2P VG2N CMC2 V2P V2N PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB integrator2
xcmp VDD VSS V2P V2N STROBE BS BSB comparator

* wire estimates
xwv1p V1P VSS cparasitic c=15f
xwv1n V1N VSS cparasitic c=15f
xwv2p V2P VSS cparasitic c=10f
xwv2n V2N VSS cparasitic c=10f
xwbs BS VSS cparasitic c=5f
xwbsb BSB VSS cparasitic c=5f
.ends
