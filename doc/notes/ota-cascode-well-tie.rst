PMOS cascodes beyond the latch-up distance
==========================================

In the first drawn ota the kit's LU.a rule (P+ active at most 20 um from an NWell tie) failed at the
PMOS cascodes and their bias pair. Their gates face the middle channel, so they get no tie under
them as the long top sources do, and the well tie above the upper channel lay 25 um from their lower
edge. An NWell tie bar now stands beside them, joined on Metal1 to the tie along the top of the row.
