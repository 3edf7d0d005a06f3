Peak unit current, attempt 2: nine pair units a side
====================================================

Change: a ninth Nx = 1 unit on each side of the pair, the doubler cascode at
Nx = 10 (an Nx of 9 would let the extraction regroup a side of nine), and the
vb_fd diodes at 18 units so that the pair keeps its quiescent current. The
two added units were given the wiring capacitance of an average unit (1.5 fF
on cn, 2.5 fF on each base net) in an edited copy of the extracted netlist,
because the row is not redrawn for a trial.

Runs: unit, chain and band at tt, ss_hot, ff_cold, ff_hot and the crossings
xfss_24_hot and xsfs_24_hot (``signoff sim`` on the edited extraction of
commit 9aeb157, networks unchanged).

Result: one unit peaks at 2.90 mA at ff_hot, 2.78 mA at ff_cold and
3.18 mA at xfss_24_hot. The larger base capacitance lowers T2's resonance,
so the band tilts down towards 64 GHz: flatness 2.90 dB at ss_hot and
3.19 dB at xsfs_24_hot, against 1.62 dB at ss_hot before. pdc_high at tt
reads 46.8 mW.

Conclusion: one unit more a side removes only 7 % of the peak, because the
pair's total current rises as its emitter resistance falls. The crossing
stays over 3 mA, ff_hot keeps less than the bench's own step error, and the
band needs T2 retuned. Nine units a side also cannot be placed in one
common-centroid row with every unit facing the other side (an odd count a
side has no such order).
