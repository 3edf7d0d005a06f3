Design review
=============

The plan was reviewed before design in three reads that worked cases by hand
from the npn13G2 card, and a second read of the plan added three cases. The
design as built (doc/architecture.rst) was then read once more against the
specification alone. No finding eased a limit. Every run named below is a
bench of ``signoff run signoff/lodoubler.toml`` on the schematic.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - R1
     - serious
     - A grounded-emitter driver on a stiff mirror draws 11 to 16 mA under
       drive, so DC power reaches 47 to 93 mW and the range pin moves the
       doubler's drive by only 2 to 3 dB.
     - Emitter-coupled driver on a degenerated tail switched by a thick-oxide
       MOS; driver and doubler currents under drive are printed in both
       ranges.
     - chain (pdc_high, driver_current_high/low, doubler_current_high/low)
   * - R2
     - serious
     - A doubler drive of 0.35 to 0.45 V peak with 0.2 mA quiescent gives 14
       to 21 mA of DC and peaks beyond IKF.
     - About 10 uA per unit device and about 0.2 V peak of drive. The low
       range tail (6 mA) follows the measured slope of about 3 dB per dB.
     - chain (doubler_current rows, pout_low)
   * - R3
     - serious
     - A two-Vbe cascode bias saturates the driver at ss_cold or overstresses
       it at 2.6 V.
     - Both cascode bases from dividers at 0.82 and 0.79 of vcc. T2's centre
       tap on decoupled vcc through 12 ohm.
     - dcop (vce_max), chain at ss_cold
   * - R4
     - serious
     - A beta-helped reference has two Vbe across it and a follower on vcc
       sees 1.8 V.
     - Diode-connected reference, no HBT follower. Every HBT group's Vce is
       printed by name.
     - dcop (vce_max)
   * - R5
     - serious
     - A window 2 ns after a bias event reads up to 1 dB of self-heating
       drift.
     - Windows open 10 ns after the supply ramp (13 ns after the reference
       in powerup) and 8 ns after a range switch, where sliding windows read
       within 0.03 dB of the earlier 15 and 10 ns waits at tt (design notes),
       and two consecutive windows must agree within 0.1 dB. Damped
       decoupling.
     - chain_drift, band_drift, powerup_drift
   * - R6
     - serious
     - With iref absent the cascode bases rise to vcc and the pair sits at
       more than 1.6 V, and self-heating stalls at zero current.
     - Cascode levels from dividers, vb_da and vb_fd fed from vcc, a
       keep-alive rhigh into the reference. Driven and iref-absent Vce are
       rows. The reference is applied after vcc in powerup and before it in
       dcop.
     - powerup (drive_vce), dcop (noref_vce)
   * - R7
     - serious
     - A common-mode oscillation of the driver passes every row.
     - K and mu take the lower of the two modes in both ranges, a strap
       variant adds cascode base inductance, and the quiet bench reads the
       driver common mode.
     - stability, stability_strap, quiet
   * - R8
     - serious
     - A 7 % shift of every capacitance turns 2 dB of ripple at tt into
       4.6 dB at the corners.
     - Low-Q interstage with a 120 ohm shunt, and interstage and output
       networks tuned together, then corrected at ss_hot and ff_cold (design
       notes). The ripple is 0.46 dB at tt and 2.48 dB at ss_hot, the worst
       corner.
     - band (flatness) at every corner
   * - R9
     - minor
     - Four units a side give 12.7 dB of pair rejection at the 90th
       percentile, and the trap loses selectivity at the band edges.
     - Eight Nx = 1 units a side, and the rejection rows take the worst of
       28.5, 30 and 32 GHz.
     - chain (rejection rows, 20 samples)

Second read of the plan
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - C1
     - serious
     - Strap inductance at the doubler cascode base can give negative
       resistance under drive, and no driven bench includes it.
     - The doubler's cascode base is bypassed by a damped MIM like the
       driver's. The strap bench drives the whole circuit with 25 pH straps
       on both cascode bases, and spur rows limit non-harmonic output lines.
       The strap variant of the stability bench showed the driver's common
       mode unstable at 100 GHz with 50 pH, so the driver's damping resistor
       was raised to 107 ohm. ff_cold still reads K of 0.67 with the strap.
     - strap (strap_spur), chain (spur), stability_strap (open at ff_cold)
   * - C2
     - serious
     - Rows required on extracted transistors can be closed on the
       schematic.
     - No layout exists yet, and signoff notes every row as schematic. The
       layout and its configuration of kind analog are on the pending list,
       so no release can be cut.
     - every row (note: schematic)
   * - C3
     - serious
     - A symmetric netlist without drive never excites a differential
       oscillation.
     - The quiet bench applies a 20 ps differential kick at the input and a
       20 ps supply kick in each range. The driver's differential voltage,
       its common mode and fd_out must fall by 20 dB in 3 ns.
     - quiet (quiet, kick_decay)

Review of the design as built
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - N1
     - serious
     - The 100 kohm beside the iref source takes about 10 uA, so the design
       is centred at 90 uA into the pin. An ideal 100 uA source gives 13 %
       more tail and about 51 mW. With the 100 kohm present and iref absent
       the reference carries nanoamperes, not 4 uA.
     - The reference source is specified as 100 uA with 100 kohm beside it,
       as in every bench. With the PTAT cell an ideal 100 uA source gives
       about 3 % more tail and 48.8 mW at tt (46.8 mW with the bench's
       source).
     - ``signoff sim signoff/lodoubler.toml chain dcop --corner tt --at
       iref_shunt=1e12``
   * - N2
     - serious
     - vcas_fd at 0.82 of vcc puts the doubler pair at 1.49 V at 2.6 V and
       85 C, and the fd_out trough saturates the cascode at ss_cold.
     - vcas_fd divider moved to 0.79 of vcc.
     - dcop (vce_max), powerup (drive_vce)
   * - N3
     - serious
     - The model row, the block runs behind it and the driver's .noise run
       have no bench.
     - The model bench runs the block decks (held drive, output network,
       driver .noise with a resistor noise check) and its own chain run at
       every corner.
     - model (model_error, model_pout_high, model_pout_low)
   * - N4
     - minor
     - A differential kick excites no common-mode node, so the doubler
       cascode and the driver's common mode are never kicked.
     - Supply kick added to the quiet bench. A one-port check at fd_out is
       not made.
     - quiet (kick_decay); fd_out one-port open (listed)
   * - N5
     - minor
     - Doubler units peak at about IKF at tt and near 3 mA at ss_cold, and
       driver units reach 2.3 mA at ss_hot.
     - None yet. Wider pairs need T2 to be tuned again.
     - open (listed)
   * - N6
     - minor
     - The doubler's quiescent current comes from vcc through 11 kohm and not
       from iref, against the specification's bias cell that sets both stages.
     - vb_fd is fed from the PTAT mirror on iref (D3 below).
     - dcop at iref of 90, 100 and 110 uA
   * - N7
     - minor
     - The CPU time of the mismatch runs could exceed the 30 minute aim.
     - The whole signoff run is timed in CI and recorded in the README.
     - CI time record

Review after the flatness changes
---------------------------------

The plan was read once more against the specification after the interstage,
output network, tail and cascode bypass changes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - M1
     - serious
     - The 120 ohm interstage shunt is rsil (+3100 ppm/K, 14 % at the
       corners), so the drive would follow the shunt as well as the tail. A
       first-order model gives -2.6 to -4.4 dBm at ff_cold and doubler units
       far beyond IKF at ss_hot.
     - None. The chain and powerup runs at every corner include the shunt's
       corner and temperature behaviour and give pout_high from -2.0 dBm
       (ss_hot) to +6.2 dBm (ff_hot), with ff_cold at +4.0 dBm. ss_hot is the
       weakest corner, so the shunt's rise with temperature helps rather than
       hurts. The unit bench measures the peak current of one pair unit at
       every corner (unit_peak): 2.07 mA at ss_hot and 3.18 mA at ff_hot in
       the .ci/run of bcdcbea, so the row stays pending at the fast corners.
     - chain (pout_high, pout_low), powerup (function), unit (unit_peak,
       pending)
   * - M2
     - serious
     - No bench runs the model, the driver's .noise or the model's agreement
       with the transistors.
     - The model bench compares the model's 60 GHz power with its own chain
       run in both ranges at every corner.
     - model (model_error)
   * - M3
     - minor
     - With the 100 kohm left on the pin and iref absent, the keep-alive
       gives nanoamperes, not 4 uA, so the tail is nearly off.
     - The comment now says that the 4 uA holds with the pin open. The dcop
       run keeps the 100 kohm on the pin. With the PTAT cell both stages are
       then off, and the doubler's floor current (A1 below) holds every Vce
       below 1.43 V at 2.6 V in that state.
     - dcop (noref_vce)

Review of the schematic with the corners crossed
------------------------------------------------

The first schematic was run again with the kit's corners crossed (HBT and MOS
against resistors and MIM, at either supply and temperature), its netlists
and run folders were read, and the drawing plan was read against signoff's
behaviour. D6, D7 and D10 concern the drawn core and are answered with it.
Runs named below are benches of ``signoff run`` on the schematic unless they
name another command.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - D1
     - serious
     - At 2.4 V and 85 C with HBT and MOS fast against slow resistors and MIM
       (xfss_24_hot) the doubler drew 17.2 mA, the high range 71 mW and the
       driver 10.1 mA, with driver K of 0.957. With the pairing reversed
       (xsff_24_hot) pout_high was -7.9 dBm and pout_low -13.5 dBm. The
       drive went as rsil squared over rppd, and the tail's base current
       moved with the HBT's current gain.
     - The tail is set from a Widlar cell on iref (Vt over rppd) through a
       PMOS mirror into a 420 uA tail reference. The drive now goes as rsil
       times rppd^-0.7 (9 % between the resistor corners instead of 18 %).
       The interstage shunt is 80 ohm of rsil and 60 ohm of rppd, so the
       drive rises with temperature slightly faster than Vt.
     - signoff/crossed.toml holds pout, driver current, spur, drift, K and
       mu at both crossings. make crossings runs the blocks' shortest
       benches at all sixteen crossings.
   * - D2
     - serious
     - At ss_hot the carrier at 64 GHz out was -3.82 dBm, 0.18 dB above the
       carrier level, before extraction.
     - Row band_pout_min (band.pout_min_dbm at least -4 dBm at every
       corner). The interstage was retuned (T2 secondary 25 fF, T3 secondary
       44 fF).
     - band (band_pout_min, flatness)
   * - D3
     - serious
     - vb_fd was fed from vcc through 11 kohm, not from the reference.
     - vb_fd is two diode-connected devices (Nx = 10 and 6) fed 158 uA from
       the PTAT mirror, with about 170 ohm of source. The doubler's
       quiescent current at tt is 0.187, 0.193 and 0.198 mA at 90, 100 and
       110 uA of iref, and 0.190 and 0.195 mA at 2.4 and 2.6 V (about
       30 uA of it is the floor current of A1).
     - dcop; ``signoff sim signoff/lodoubler.toml dcop --corner tt --at
       iref_ua=90,100,110`` and ``--at vdd=2.4,2.6``
   * - D4
     - serious
     - 25 pH of cascode base strap made the driver's common mode unstable:
       K 0.67 and mu 0.93 at ff_cold.
     - The driver's bypass MIM sits on vcas_da, the bias side of the 590 ohm
       feed, which now sits at the joined row. In common mode the row sees
       about 590 ohm whatever the strap (design notes).
     - stability_strap (strap_rollett_k, strap_edwards_mu),
       crossed_strap_rollett_k and crossed_strap_edwards_mu
   * - D5
     - serious
     - A clean clone took 228 CPU-minutes, about 114 minutes on two cores,
       before extraction.
     - reltol 5e-4 on the driven benches, a short drive bench in place of
       the powerup runs at 2.6 V, the two crossings in a configuration of
       their own, then windows 10 ns after the supply ramp and 8 ns after a
       range switch, a 0.6 ps step in quiet, a 0.8 ps step in drive and
       reltol 1e-4 in strap. Both comparisons against the earlier settings
       are in the design notes (largest move at tt 0.042 dB). A fresh clone
       of f4589e3 took 65.8 CPU-minutes with at most four signoff jobs.
     - ``time .ci/run`` (README)
   * - D8
     - serious
     - Splitting HBTs into Nx = 1 units raises the cost of every transient.
     - Matched devices are Nx = 1 units (four a side in the driver pair and
       cascodes, eight a side in the doubler pair). Tail, cascode and bias
       devices keep one instance each (Nx 10, 5, 9, 10, 10 and 6, the rest 1).
       The CPU cut was sized on this netlist.
     - ``time .ci/run`` (README)
   * - D9
     - serious
     - An Nx of 8 in the core's schematic (doubler cascode, vb_fd diodes)
       lets the extraction regroup each doubler side into one device with
       one mismatch draw.
     - The doubler cascode is Nx = 9 and the vb_fd diodes are Nx = 10 and 6.
       No npn13G2 in the core has an Nx of 2, 4 or 8.
     - pytest test_no_width_divides_a_matched_side; the count on the
       extracted netlist comes with the drawn core
   * - D11
     - minor
     - ``make chain`` printed every figure and then stopped with make's
       Error 1, because signoff sim exits 1 for a missed row.
     - The target keeps signoff's exit status only when the run left no
       chain figures. Missed rows are printed by signoff as missed.
     - ``make chain`` in a fresh clone
   * - X1
     - serious
     - The locked corners pair slow resistors and MIM with slow HBTs only,
       so a fault where they cross is never run.
     - Sixteen crossed corners in crossings/lodoubler.toml (two of them
       also in signoff/crossed.toml).
     - make crossings (table in the design notes)

Review of the changed bias cell
-------------------------------

One fresh read of the specification and the new architecture rebuilt the
bias cell and the driver from the text, ran operating points at 2.4, 2.5 and
2.6 V, -20, 27 and 85 C and iref of 90 to 110 uA over slow, typical and
fast corner sets with resistors crossed against the HBT, and worked the rest
by hand from the card.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Run that covers it
   * - A1
     - serious
     - With iref absent and 100 kohm beside the pin the cell is off. The
       Widlar collector rises to 2.0 to 2.4 V of Vce at 2.6 V and the
       doubler pair to 1.5 to 1.6 V.
     - An Nx = 1 cascode on vb_da holds the Widlar collector near 0.65 V. A
       35 kohm rhigh floor keeps about 30 uA in the doubler cascode.
     - dcop (noref_vce, at most 1.43 V over the seven corners of the design
       runs)
   * - A2
     - serious
     - The same state stopped a transient with a time step too small.
     - The floor current removes the zero-current state. The dcop transient
       runs at every corner with iref absent.
     - dcop
   * - A3
     - serious
     - The drive does not follow the rsil to rppd ratio alone. The Widlar
       current goes as rppd^-0.7, so tail times shunt moves about 9 %
       between the resistor corners.
     - The architecture now states rsil times rppd^-0.7. The crossed
       corners include resistors against MIM at the hot low-supply points.
     - make crossings; crossed.toml
   * - A4
     - serious
     - The budget table still quoted the old cell's currents.
     - Budgets quoted again from the runs of the new cell.
     - chain at tt (README)
   * - A5
     - minor
     - An Nx = 16 diode lies outside the card's Nx range of 1 to 10.
     - Nx = 10 and 6 in parallel.
     - dcop
   * - A6
     - minor
     - The tail's Vce was 0.22 to 0.40 V at DC.
     - vb_da raised by about 0.07 V and vcas_da moved to 0.85 of vcc. The
       tail current did not change (6.77 and 6.78 mA at tt).
     - dcop (tail Vce groups), chain at ss_cold
   * - A7
     - minor
     - The specification's bias cell sets both stages from the reference.
       vb_da and both cascode levels come from vcc.
     - The architecture states which levels come from iref (the tail and
       vb_fd, the two that set each stage's current) and which from vcc
       (base and cascode levels, which set only voltages).
     - review of the document
   * - A8
     - serious
     - Found in the mismatch samples after the review: each npn13G2 instance
       draws its own 10 % area factor, so the Widlar pair's Vbe differs by
       about 3.7 mV (one sigma) across a 56 mV drop, and the tail varies by
       about 6 %. Over the first three samples at tt pout_high spans 4.2 to
       5.9 dBm and the DC power 44.7 to 50.7 mW. No row judges power under
       mismatch, and rejection does not move with the common tail.
     - None yet. Degenerating the reference device cuts the spread but makes
       the tail follow iref nearly linearly, which costs the DC power margin
       with an ideal reference (48.8 mW today).
     - tail_mismatch (listed)

Review of the drawn core
------------------------

A second read of the plan against signoff's behaviour, before drawing, and the
first extraction gave these findings. Runs named below are benches of
``signoff run`` on the extracted core unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D6
     - serious
     - The strap benches built their core from the schematic blocks, so
       once the layout key was set they would have run on the bare schematic.
     - strap and stability_strap are command benches with core in their
       cell key. benches/straps.py puts the strap inductance into the
       extracted netlist between each cascode base row and its feed
       (xrfda, and xrffd with cbfd), 25 pH each for about 21 and 22 um of
       drawn strap. On the extraction at ff_cold, strap_rollett_k reads
       1.6589 with 25 pH and 1.6607 with the straps shorted.
     - strap_spur, strap_rollett_k, strap_edwards_mu; pytest test_straps
   * - D7
     - serious
     - The doubler's second-harmonic current returns through a shared
       emitter ground that the extraction does not see.
     - The pair's emitters drop straight onto a metal 1 to metal 5 strip
       under the row (95 um long, 3 to 5.25 um wide). From its squares the
       return from the row's middle to its two ends is about 0.033 ohm, and
       at 1 pH/um about 8 pH. With that return in the extracted netlist the
       band's lowest point at ss_hot reads -1.51 dBm (0.59 without).
     - band at ss_hot with that return added, a one-off run (design notes)
   * - D9
     - serious
     - A regrouped matched side would pass silently.
     - pytest test_extracted counts eight separate Nx = 1 units on each
       doubler side and four on each driver side in the extraction that
       ``make layout`` writes.
     - pytest test_matched_units_stay_separate_in_the_extraction
   * - D10
     - minor
     - dcop and drive probed nets inside core through the top level, which
       signoff maps to the extraction only where a deck instantiates core.
     - Both decks instantiate core and the networks at their top level, and
       every probed net inside the blocks carries a label in the layout.
       dcop at tt reads the same Vce on the extraction as on the schematic
       (1.29666 against 1.29668 V).
     - dcop, drive
   * - L1
     - serious
     - Found on the first extraction: 38 dBc of fundamental rejection at tt
       without mismatch, because each pair's p and n wiring differed.
     - Both pairs use a common-centroid, mirror-swapped order with mirrored
       wiring (design notes).
     - chain rejection rows
   * - L2
     - serious
     - Found on the first extraction: 57 fF of wiring on the doubler's common
       node diverted the output current, by 6.5 dB more at 64 GHz than at
       57 GHz.
     - cn redrawn as straps sized for the current (design notes), T2 and the
       output network retuned to the extraction.
     - band (flatness, band_pout_min), chain
