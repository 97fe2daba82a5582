CMFB switch supply on a capacitor riser
=======================================

The first drawn ota failed LVS with RTP, and on the next try RBP, joined to VDD. The via stack that
brings VDD from the amplifier's well tie to the CMFB switches' tie was placed at one end of that tie,
where the Metal3 riser of a refresh capacitor's plate runs down to its track, and the stack's Metal3
pad touched the riser. The stack now lands 10 um into the tie, between the capacitor risers, and
reaches it on Metal4.
