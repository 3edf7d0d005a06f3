Doubler current, attempt 1: less drive
======================================

Change: the interstage shunt at 119 ohm in place of 140 ohm, so the doubler
sees less drive.

Runs: chain at tt and band at ss_hot, ss_cold and the crossing xsfs_24_hot
(``signoff sim``, schematic, before the core was drawn).

Result: the doubler draws 6.56 mA (high range) and 3.13 mA (low range) at
tt, inside the 6.5 mA budget only in the low range and within 0.06 mA of it
in the high range. pout_high at tt falls to 1.90 dBm, pout_high at ss_cold to
-2.06 dBm, and the band's lowest point to -2.99 dBm at ss_hot and -4.19 dBm
at xsfs_24_hot, under the -4 dBm carrier limit.

Conclusion: the current budget is reached only by giving up the carrier level
at the crossed corners.
