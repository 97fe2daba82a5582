.subckt comparator VDD VSS INP INN STROBE BS BSB

* clocked tail and input pair
xtail TAIL STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u ; twice the pair, so the tail drops little
xinp DRAINP INP TAIL VSS sg13_lv_nmos w=1u l=0.13u ; narrow, for little kickback onto the ota outputs
xinn DRAINN INN TAIL VSS sg13_lv_nmos w=1u l=0.13u ; as xinp

* regenerative latch
xlnp OUTN OUTP DRAINP VSS sg13_lv_nmos w=1u l=0.13u ; minimum length for regeneration speed
xlnn OUTP OUTN DRAINN VSS sg13_lv_nmos w=1u l=0.13u ; as xlnp
xlpp OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ; holds the high side, no static path after the decision
xlpn OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ; as xlpp

* precharge while STROBE is low
xpon OUTN STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; 1.9 us to reset, minimum size
xpop OUTP STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; as xpon
xpdp DRAINP STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; resets the drains, so no decision is remembered
xpdn DRAINN STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; as xpdp

* decision hold
* Each latch node goes to the bottom nand input. On the top input its load
* followed the held state and gave about 1 mV of hysteresis.
xsetn BS BSB OUTN VDD VSS sg13g2_nand2_1 ; sets bs when outn falls
xsetp BSB BS OUTP VDD VSS sg13g2_nand2_1 ; as xsetn, for bsb

* wire estimates
xwtail TAIL VSS cparasitic c=2f ; tail drain to both pair sources
xwdp DRAINP VSS cparasitic c=1f ; pair drain to latch source and precharge
xwdn DRAINN VSS cparasitic c=1f ; as drainp
xwon OUTN VSS cparasitic c=2f ; local latch node
xwop OUTP VSS cparasitic c=2f ; as outn
xwbs BS VSS cparasitic c=10f ; route to clockgen and decimator
xwbsb BSB VSS cparasitic c=10f ; route to decimator
.ends comparator
