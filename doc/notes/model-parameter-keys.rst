Model parameter keys
====================

The first model bench at tt read its parameter file into a SystemVerilog ``string`` and chose the
parameter with a ``case`` on it. Icarus 13 compiled this, then printed ``%cmp/u operand width
mismatch`` for every line at run time, matched no key and still exited with status 0. The model ran
on its ideal defaults with the tone amplitude lost, and the spectrum read -145 dBFS.

The key is now a 24-character vector, which Icarus compares with the string literals correctly, and
an unknown key stops the run with ``$fatal``. The model harness also fails a run whose log holds
``ERROR`` or ``error:``, so a run that prints an error can never give a figure.
