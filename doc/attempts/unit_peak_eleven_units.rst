Peak unit current, attempt 3: eleven pair units a side and T2 retuned
=====================================================================

Change: eleven Nx = 1 units on each side of the pair, the vb_fd diodes at 22
units, T2's secondary at 300 pH in place of 380 pH to restore its resonance
under the larger base capacitance. The six added units were given the wiring
capacitance of an average unit in an edited copy of the extracted netlist, as
in attempt 2.

Runs: unit, chain and band at tt, ss_hot, ff_hot, xfss_24_hot and
xsfs_24_hot, the band also at 320 and 340 pH, and chain and band at tt and
ss_hot for twelve units a side (``signoff sim`` on the edited
extraction of commit 9aeb157, the secondary set through a deck parameter).

Result: before the retune the band fell to a 5.66 dB ripple at ss_hot. With
300 pH one unit peaks at 2.51 mA at ff_hot and 2.73 mA at xfss_24_hot. The
band holds 0.42 dB of ripple at tt and 1.46 dB at ss_hot, and its lowest
point rises to 1.62 dBm at ss_hot and 0.87 dBm at xsfs_24_hot. The stage now
gives more output and draws more current for it: pout_high 6.09 dBm and
pdc_high 49.8 mW at tt, with the doubler at 10.1 mA, so the drive must come
down to hold the 50 mW limit under mismatch.

Conclusion: more units with T2 retuned lower the peak without costing the
carrier, so the row is within reach, but not in this form. Eleven units a
side cannot form one common-centroid row with every unit facing the other
side, and a redraw of the doubler row is needed. Twelve units a side in one
row (about 146 um of core width, inside the 150 um budget) have such an order
once the vb_fd diodes are declared as separate units, so that no Nx of the
core divides twelve.

Twelve units a side were run the same way, with the sixteen vb_fd diodes
kept, so that each unit sits at the quiescent current of today's units. At
tt the doubler then draws 11.5 mA and pdc_high reads 53.1 mW with T2's
secondary at 300 pH, and 10.4 mA and 50.6 mW with the interstage shunt at 0.9
of its value as well. The pair's bias must therefore fall with the added
units, through 24 vb_fd diodes or a smaller vb_fd mirror, which changes the
bias cell as well as the row. That redraw goes with the split vb_fd units of
the matched bias reference, which change the same row and the same diodes.
