Chopper cells missing from the benches
======================================

circuit/chopper.sp holds two subcircuits, chopper_input and chopper_output, and the
configurations first listed them as one cell named chopper. signoff takes a cell's subcircuit
from its schematic by the cell's name, and gives a deck only the cells that the deck names. So
every command bench that listed the cell stopped with "the schematic of chopper has no .subckt
chopper" (cmfb_start at tt), and every deck that builds the first integrator stopped with
"unknown subckt: chopper_input" (int1_loop at tt).

The configurations must therefore list each subcircuit as a cell of its own, chopper_input and
chopper_output, both with the schematic circuit/chopper.sp, in the [[cell]] tables and in the cell
lists of the command benches. signoff then takes each one by its name, once, and no bench needs to
include circuit/chopper.sp itself.
