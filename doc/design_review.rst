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
     - Windows open at least 15 ns after the last bias event and two
       consecutive windows must agree within 0.1 dB. Damped decoupling.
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
       as in every bench. A run with an ideal source is not made yet.
     - open (listed)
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
     - Not built yet.
     - open (listed)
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
     - None yet.
     - open (listed)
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
       hurts. The unit current density at ss_hot is not measured and stays on
       the pending list.
     - chain (pout_high, pout_low), powerup (function); unit_density (listed)
   * - M2
     - serious
     - No bench runs the model, the driver's .noise or the model's agreement
       with the transistors.
     - Not built yet.
     - open (listed)
   * - M3
     - minor
     - With the 100 kohm left on the pin and iref absent, the keep-alive
       gives nanoamperes, not 4 uA, so the tail is nearly off.
     - The comment now says that the 4 uA holds with the pin open. The dcop
       run keeps the 100 kohm on the pin, and every Vce stays below 1.37 V at
       2.6 V in that state.
     - dcop (noref_vce); iref_source (listed)
