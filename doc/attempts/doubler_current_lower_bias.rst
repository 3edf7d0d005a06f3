Doubler current, attempt 2: lower pair bias from a weaker vb_fd feed
====================================================================

Change: the vb_fd mirror at 53 uA in place of 158 uA.

Runs: chain at tt and band at ss_hot (``signoff sim``, schematic, before the
core was drawn).

Result: the pair's rectified base current pulls vb_fd down until the pair
turns off. The doubler draws 0.13 mA at tt, pout_high reads -48.7 dBm and the
band's lowest point -31.1 dBm at ss_hot.

Conclusion: the pair's bias needs a low source impedance, so the feed cannot
be weakened.
