A broken loop gave no figure instead of a low one
=================================================

The spectrum routine stopped with an error when any in-band bin held more power than the tone,
as a guard against a tone analysed at the wrong bin. In the CI run of commit 60a9518 the planted
fault cd2_reference_swap (both Cd2 plates on one reference) made the model's second loop ring at
the band edge at ff_hot, bin 1024 outgrew the tone, and the model bench exited at that corner.
signoff counts a corner without a value as an error, so the fault was reported as not caught,
although the three other corners read 22.7 to 49.9 dB of SNDR against the 76 dB limit.

The same run showed a second flaw: the dynamic range was the small input's SNDR less its
measured level, and at ss_hot the broken loop passed so little of the -60 dBFS tone that the
figure read 201.8 dB.

Fix: a spur above the tone is a measurement, an SFDR below zero, and a wrong tone bin now reads
far below zero instead of stopping (test_wrong_tone_bin_reads_far_below_zero). The dynamic
range is the small input's SNDR less its applied level, -60 dBFS, so a loop that loses the tone
reads low. Missing and garbled bitstreams and tones outside the band still fail.
