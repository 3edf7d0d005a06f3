Doubler current, attempt 3: lower pair bias from more diode area
================================================================

Change: twice the vb_fd diode area, 32 units in place of 16, which lowers the
pair's bias by about 18 mV at the same feed current.

Runs: chain at tt and band at ss_hot (``signoff sim``, schematic, before the
core was drawn).

Result: the doubler draws 7.21 mA (high range) at tt, still over the 6.5 mA
budget, while pout_high falls to 2.87 dBm at tt and the band's lowest point
to -2.75 dBm at ss_hot.

Conclusion: a lower bias saves about as much current per dB of output as
less drive does, so the budget again costs the carrier level.
