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

On the extraction
-----------------

The same change was repeated on the extracted core of commit 9aeb157, whose
retuned T2 and output network leave more carrier margin than the schematic
had. Both shunt resistors were shortened by one factor s (rsil to 40 s ohm a
side, the rppd body to 0.65 s um) through a deck parameter, and the chain,
band and unit benches were run with ``signoff sim``. The emitter-return runs
put the sixteen pair emitters on 0.033 ohm and 8 pH to ground in the
extracted netlist, the estimate of the shared return in the design notes,
which the capacitance-only extraction leaves out.

.. list-table::
   :header-rows: 1

   * - s
     - Doubler current at tt, high / low
     - Band low point, ss_hot / xsfs_24_hot
     - The same with the emitter return
   * - 1.0
     - 8.64 / 4.46 mA
     - 0.62 / -0.32 dBm
     - -1.48 / -2.47 dBm
   * - 0.85
     - 7.20 / 3.55 mA
     - -1.16 / -2.15 dBm
     - -3.24 / -4.25 dBm
   * - 0.80
     - 6.68 / 3.25 mA
     - not run / -2.88 dBm
     - not run
   * - 0.76
     - 6.26 / 3.01 mA
     - not run / -3.54 dBm
     - -4.61 / -5.60 dBm

At s = 0.76 both budgets are met and every bench row still holds on the
capacitance-only extraction, but the carrier falls below -4 dBm at the locked
ss_hot corner once the emitter return is counted. The budget is therefore
still reached only by giving up the carrier level, now at a locked corner.
