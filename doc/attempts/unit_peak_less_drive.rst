Peak unit current, attempt 1: less drive
=========================================

Change: both interstage shunt resistors shortened by one factor s (rsil to
40 s ohm a side, the rppd body to 0.65 s um), so the doubler sees less drive
at every corner.

Runs: unit bench at ff_hot and xfss_24_hot, band at ss_hot, ss_cold and
xsfs_24_hot, chain at tt, ss_hot, ss_cold and xsfs_24_hot (``signoff sim`` on
the extracted core of commit 9aeb157, s set through a deck parameter), and
the band at ss_hot and xsfs_24_hot again with the pair's emitters on the
estimated shared return (0.033 ohm and 8 pH, design notes).

Result:

.. list-table::
   :header-rows: 1

   * - s
     - Unit peak, ff_hot / xfss_24_hot
     - Band low point, ss_hot / xsfs_24_hot
     - The same with the emitter return
   * - 1.0
     - 3.11 / 3.41 mA
     - 0.62 / -0.32 dBm
     - -1.48 / -2.47 dBm
   * - 0.92
     - 2.90 / 3.18 mA
     - -0.25 / -1.23 dBm
     - not run
   * - 0.85
     - 2.69 / 2.96 mA
     - -1.16 / -2.15 dBm
     - -3.24 / -4.25 dBm

The bench's 0.8 ps step reads the fast corners 2 to 6 % low (design notes),
so s = 0.92 leaves ff_hot at about 2.97 mA and the crossing over 3 mA.

Conclusion: the peak falls about 7.5 % for each dB of carrier given up,
and the factor that holds the peak at every corner and crossing takes the
crossing xsfs_24_hot below the -4 dBm carrier limit once the emitter return
is counted. The drive stays as it is.
