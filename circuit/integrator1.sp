.subckt integrator1 VDD VSS INP INN REFP REFN VCMI VCMO IBIAS VGP VGN CMC OUTP OUTN PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB CHA CHAB CHB CHBB CHIA CHIB
* the p path's virtual ground is the inverting input, so outp follows inp
xsc VDD VSS INP INN REFP REFN VCMI VGP VGN OUTP OUTN PHI1 PHI1B PHI1E PHI2E DACP DACPB DACN DACNB switchcap1
xjoint VSS VGP VGN OUTP OUTN joint1

* amplifier between its choppers; the cmfb inside the ota senses its own outputs
xchin VSS VGP VGN GP GN CHIA CHIB chopper_input
xota VDD VSS GN GP AP AN IBIAS VCMO CMC PHI1 PHI1B PHI2 PHI2B ota
xchout VDD VSS AP AN OUTP OUTN CHA CHAB CHB CHBB chopper_output
.ends

* The ota and switchcap1 are drawn as two cells whose pins lie about 170 um apart, so the
* wires between them are estimated until integrator1 is drawn as one cell. Benches that
* build the integrator from its parts place this on the same nodes, outside both choppers.
.subckt joint1 VSS VGP VGN OUTP OUTN
xwvgp VGP VSS cparasitic c=20f ; 170 um on metal3, about 0.1 fF/um with crossings
xwvgn VGN VSS cparasitic c=20f ; as vgp
xwoutp OUTP VSS cparasitic c=20f ; as vgp
xwoutn OUTN VSS cparasitic c=20f ; as vgp
.ends
