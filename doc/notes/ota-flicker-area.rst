Amplifier flicker over budget
=============================

The first amplifier gave 18.7 to 23.3 uV of in-band flicker against the 10 uV budget. A .noise run
of the amplifier alone, with the contribution of each device integrated from 1 Hz to 1 kHz (tt),
put 85 % of it in the input pair (40 um by 0.5 um a side, 20 um2), 8 % in the folding sinks and
3 % in the top sources.

The pair was raised to 160 um2 a side (four 40 um by 1 um devices), and the folding sinks, the top
sources and their mirror references were taken from 4 um to 8 um length at the same W/L, which
quarters their share at the same current. Area of the pair was traded against its gate
capacitance at the virtual ground: the same tt runs gave these figures.

.. list-table::
   :header-rows: 1

   * - Pair, a side
     - Thermal (uV)
     - Flicker (uV)
   * - 40 um by 0.5 um (sinks and sources at 8 um)
     - 14.3
     - 19.1
   * - 80 um by 2 um
     - 17.4
     - 8.0
   * - 100 um by 2 um
     - 17.7
     - 7.3
   * - 120 um by 1.5 um
     - 16.8
     - 7.4
   * - 160 um by 1 um
     - 16.1
     - 7.6
   * - 200 um by 1 um
     - 16.5
     - 7.0

The shorter, wider pair keeps a higher gm for the same area, which lowers the excess noise of the
sinks and sources against it, so 160 um by 1 um was taken. With the larger CMFB capacitors of the
next note the schematic gives 7.1 to 8.8 uV of flicker and 14.9 to 17.2 uV of thermal noise over
the four corners (`signoff sim signoff/rufsdm.toml noise --corner C`), with the pair at 72 % of
the flicker, the sinks at 22 % and the top sources at 5 %.
