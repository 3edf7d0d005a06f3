Architecture as built
=====================

The IP doubles a 28.5 to 32 GHz synthesizer signal into a balanced 57 to 64 GHz
carrier in IHP SG13G2. A transformer balun (T1) feeds an emitter-coupled cascode
driver on a range-switched tail. The driver runs in limiting, so each side's
current is bounded by the tail and the range pin sets the doubler's drive. A
second transformer (T2) drives a class-B push-push pair biased near cut-off,
whose joined collectors feed one common-base cascode. The output network
resonates the common-node current at 60 GHz, traps 30 GHz and converts to a
balanced 100 ohm load through T3. A bias cell turns the external reference
current into a PTAT current that sets the driver tail and the doubler's base
level, and derives the other base and cascode levels from vcc.

The drawn core holds the driver, the doubler and the bias cell. T1, T2, the
output tank, the trap and T3 are lumped coil models outside the core. Each
coil has the series resistance of a Q of 12 at its own centre frequency (30 GHz
for T1, T2 and the trap, 60 GHz for T3) and each transformer a coupling of 0.7
between whole windings. Centre-tapped windings are modelled as two halves
coupled by 0.5, so that common-mode current in a centre-tapped winding couples
nothing into the other winding.

Ports
-----

==================  =========  ====================================================
Port                Level      Description
==================  =========  ====================================================
in_p, in_n          top        RF input, 0 dBm from a 100 ohm differential source
out_p, out_n        top        RF output into a 100 ohm differential load
vcc                 top, core  supply, 2.4 to 2.6 V
gnd                 top, core  ground and substrate
iref                top, core  reference current, 100 uA from a source with 100
                               kohm beside it
range               top, core  high selects the high range, pulled down inside
da_in_p, da_in_n    core       driver bases, from the T1 secondary
vb_da               core       driver base level, to the T1 centre tap
da_out_p, da_out_n  core       driver collectors, to the T2 primary, whose centre
                               tap is fed from decoupled vcc through 12 ohm
fd_in_p, fd_in_n    core       doubler bases, from the T2 secondary
vb_fd               core       doubler base level, to the T2 centre tap
fd_out              core       doubler cascode collector, to the output network
==================  =========  ====================================================

Blocks
------

Driver
  Four Nx = 1 npn13G2 a side in the pair and four in each cascode. The
  cascode bases are joined in one row, which is a virtual ground for the
  differential signal. The row is fed from vcas_da through 590 ohm placed at
  the row, and the 0.6 pF MIM bypass sits on vcas_da, the bias side of that
  resistor. In common mode the row therefore sees about 590 ohm at every
  frequency, whatever the strap between the row and the bypass. The tail is
  an Nx = 10 device over 31.6 ohm (rppd) carrying about 5.9 mA in both ranges
  and an Nx = 5 device over 69 ohm (rppd) in series with a thick-oxide NMOS
  switch (100/0.45 um, about 17 ohm on) adding about 2.2 mA in the high
  range. The low range sits about 6 dB below the high range, because the
  doubler's output moves about 3 dB for each dB of drive. Each base has
  165 ohm to vb_da and each collector 230 ohm to vcc. Without this damping the bare base and cascode ports read a
  Rollett K below 1 in both modes (the cascode output is nearly lossless and
  the common-mode input shows negative resistance). The collector resistors
  carry about 0.8 mA of the tail, so the T2 centre tap reads less than the
  tail.

Doubler
  Eight Nx = 1 npn13G2 a side with all collectors joined at one node and one
  Nx = 9 common-base cascode above it. The cascode's Nx is 9 and not 8,
  because the extraction would regroup the eight units of a pair side into
  one device of a width that the schematic uses, with one mismatch draw
  instead of eight. The cascode base is bypassed by a 0.6 pF MIM in series
  with 8 ohm next to the device. Quiescent bias is about 9.4 uA per unit
  device. A 35 kohm rhigh from the joined collectors to ground keeps about
  30 uA in the cascode in every state.

Bias cell
  The cell turns iref into a current that rises with temperature and falls
  with the rppd sheet resistance, and sets both stages from it: the driver
  tail and the doubler's base level vb_fd. iref flows into a diode-connected
  Nx = 1 reference. An Nx = 10 device with its base on the reference and
  580 ohm of rppd in its emitter (a Widlar cell) sinks
  Vt ln(10 iref / I) / 580 ohm, about 105 uA at 92 uA into the pin. Because
  the current also sits inside the logarithm, it moves about 3.6 % for 10 %
  of iref, rises about as T^0.65 and falls about as R^-0.7 with the sheet
  resistance. An Nx = 1 cascode with its base on vb_da holds the Widlar
  collector near 0.65 V, so that device stays far below 1.5 V of Vce even
  when iref is absent and the PMOS mirror is off. A thick-oxide PMOS mirror
  (5/0.5 um fingers, 2:8:3) turns the current round. It feeds about 420 uA
  into the tail reference, a diode-connected Nx = 1 device over 496 ohm of
  rppd at the tail units' current density, and about 158 uA into vb_fd, two
  diode-connected devices of Nx = 10 and 6 (the card's Nx range ends at 10)
  that give the doubler pair about 9.4 uA a unit with about 170 ohm of
  source impedance against the pair's rectified base current. The tail
  reference runs at 420 uA so that the tail's base current (up to 35 uA
  where the HBT's current gain is lowest) shifts the tail by only a few
  percent. The mirror gate has no capacitor and 0.5 um gates, so the
  105 uA pulls it on within about 2 ns of power-up.

  The drive at the doubler bases is the tail current times the interstage
  resistance, whose largest part is an rsil shunt. The drive therefore goes
  as rsil times rppd^-0.7, which moves about 9 % between the kit's resistor
  corners (the earlier cell, with an rsil reference against an rppd tail and
  the same shunt, went as rsil^2 / rppd and moved 18 %). Over temperature it
  rises as T^0.65 times rsil's 3100 ppm/K, slightly faster than Vt, which
  the class-B pair needs because its output falls faster than Vt alone
  predicts at 85 C.

  vb_da, vcas_da and vcas_fd are referred to vcc and do not depend on iref.
  vb_da is a diode-connected device over 3.8 kohm fed from vcc through
  5.5 kohm (about 1.46 V at 2.5 V). vcas_da and vcas_fd come from separate
  dividers at 0.85 and 0.79 of vcc (about 0.4 and 0.52 V below it). The
  doubler's is lower so that its pair stays below 1.5 V at 2.6 V and 85 C,
  and its cascode keeps Vce at the trough of the output swing. A 355 kohm
  rhigh from vcc keeps about 4 uA in the reference when the iref pin is
  open. With 100 kohm beside an absent source the reference carries
  nanoamperes and both stages are off. The doubler then holds its cascode
  at about 30 uA through a floor resistor (rhigh, about 35 kohm) from its
  common collector node to ground, so that the pair stays below 1.5 V and
  the self-heating model never sees zero current there. range has a
  177 kohm rhigh pull-down, so an open pin selects the low range. No HBT has
  two Vbe across it and no HBT follower has its collector on vcc. No
  npn13G2 in the core has an Nx of 2, 4 or 8, the unit counts of the
  matched sides.

Coil networks
  T1 is 443 pH primary to 234 pH secondary with 64 fF across the primary,
  giving about 0.2 V peak a side at the driver bases. T2 is 500 pH to 380 pH
  with 2 fF across the primary, and 4 fF and 140 ohm across the secondary,
  which with the extracted wiring at fd_in (33 fF a side) tunes the
  secondary.
  The shunt is 80 ohm of rsil and 60 ohm of rppd in series, split about the
  axis, so that the drive rises with temperature a little faster than Vt
  without raising the interstage Q at 85 C. The shunt sets the interstage Q
  near 2, so that the drive stays flat over the band and the capacitance
  corners. The output network is a T3 primary of 330 pH from fd_out to
  decoupled vcc, a 230 pH centre-tapped secondary with 38 fF across it into
  the load, and a 380 pH plus 74 fF series
  trap at 30 GHz from fd_out to ground. The output and interstage networks were
  tuned together on the extracted core, so that the output network's tilt over
  the band offsets the doubler's steep response to drive. Capacitors are kit MIM and resistors
  kit rsil and rppd. The supply has 11 pF of damped MIM decoupling.

Layout
------

The core is one cell, drawn by layout/core.tcl in Magic from three block
cells (layout/driver.tcl, bias.tcl and doubler.tcl) and five core-level
devices. It is 104 by 200 um, mirror-symmetric about the vertical
differential axis, with the driver at the input edge (bottom), the bias cell
above it and the doubler at the output edge (top). HBTs are the kit's
npn13G2 cell (Nx = 1) read from its GDS, one cell per unit, with contacted
substrate ties on their rings. Resistors, MIM capacitors and MOS devices come
from Magic's generators.

=================  ===========================================================
Part               Placement
=================  ===========================================================
driver pair        8 units in one row, n p p n | p n n p, cascodes above their
                   pair units; p and n wiring are mirror images, crossing the
                   axis as two half-crossings with metal 1 and metal 2 swapped
driver tail        15 units in three rows on the axis under the pair, the
                   switch and the tail resistors below them
doubler pair       16 units in one row, n n p p p p n n | p p n n n n p p,
                   emitters straight onto a metal 1 to metal 5 ground strip
                   under the row; mirror-image base trees crossing the axis
                   once, one side in metal 3 and the other in metal 4
doubler cascode    9 units in one row above the pair, upside down so that
                   the common node cn rises straight from the pair's
                   collectors in metal 2; cn and fd_out are sized for
                   13.2 mA at 1 mA/um in metal 1 and 2 mA/um above, with
                   at most 2 ohm of metal from any unit
bias cell          reference, Widlar cell and tail reference on the axis,
                   PMOS mirror as one interdigitated row
driver bypass      cbda on the axis below the tail rows, over the tail
                   resistors and the switch, its feed resistor xrfda beside
                   the cascode base pin
doubler bypass     xrffd, cbfd and xrdfd above the doubler beside the cascode
                   base pin
=================  ===========================================================

Blocks wire in metal 1 to metal 3, with the doubler's ground strip and output
bus up to metal 5 and the MIM capacitors between metal 5 and top metal 1. The
core joins the blocks on metal 3 and metal 4 and runs ground on rails of metal
5 and top metal 1 at both edges. Ports sit at the edge where their coil network
sits: da_in_p, da_in_n and vb_da at the bottom (T1), da_out_p and da_out_n at
the left and right beside the driver and fd_in_p and fd_in_n beside the doubler
(T2), fd_out at the top (output network), and vcc, gnd, iref, range and vb_fd
at the left. ``make layout`` writes build/layout/core.gds, adds the EXTBlock
and nSD layers that Magic leaves out for rppd and rhigh, extracts the core
(capacitance only) and merges the MOS fingers of the extraction into one device
each, which every bench then simulates.

Budgets
-------

Typical corner, 2.5 V, 0 dBm in, from the runs on the extracted core of
``signoff run signoff/lodoubler.toml`` quoted in the README. The quiescent
doubler current and the bias cell current are earlier schematic figures.

=======================================  ==================
Quantity                                 Value
=======================================  ==================
Driver current through T2, high/low      7.4 / 5.3 mA
Doubler current under drive, high/low    8.6 / 4.4 mA
Doubler current, quiescent               0.19 mA
Bias cell current (mirror and dividers)  1.4 mA
DC power under drive, high               45.9 mW
Output power, high / low                 +5.3 / -1.4 dBm
Quiescent Vce, largest at 2.6 V          1.30 V
=======================================  ==================

Verification
------------

===============  ==========================================================  ==========================================
Bench            What it runs                                                Rows
===============  ==========================================================  ==========================================
chain            whole circuit, one transient, both ranges at 28.5, 30 and   pout, rejection, pdc, currents, spur,
                 32 GHz, windows 10 ns after the supply ramp, 8 ns after     drift
                 the range switch and 0.5 ns after a frequency step
band             high range, eight inputs 28.5 to 32 GHz in one transient    flatness, drift
stability        core's driver ports, four-port S-parameters 1 to 100 GHz,   rollett_k, edwards_mu
                 differential and common mode, both ranges
dcop             quiescent point in both ranges, the range pin open, then    vce_max, noref_vce, range_open
                 iref absent in both ranges, in one transient
powerup          supply ramp in the low range, iref after vcc, switch to     function, drift
                 high, back to low
drive            high range from power-up, then low, 30 GHz at 0 dBm,        drive_vce
                 cycle-averaged Vce of every HBT group 10 ns after the
                 supply ramp and 8 ns after the range switch
quiet            no drive, a 20 ps differential kick and a 20 ps supply      quiet, kick_decay
                 kick in each range
strap            whole circuit with 25 pH on both cascode base straps, 30    strap_spur
                 GHz in, both ranges
stability_strap  as stability, with the same straps                          strap_rollett_k, strap_edwards_mu
===============  ==========================================================  ==========================================

signoff/crossed.toml runs chain, stability and stability_strap at the two
crossings where the first schematic failed (xfss_24_hot and xsff_24_hot, HBT
and MOS against resistors and MIM at 2.4 V and 85 C). ``make crossings``
runs the blocks' shortest benches (stability, stability_strap, dcop, drive,
band, chain) at all sixteen crossings of crossings/lodoubler.toml, outside
CI.

Benches feed the supply through 1 nH and 0.5 ohm, the input through 50 ohm a
side, iref from a current source with 100 kohm beside it and range through
1 kohm with 50 ps edges. The reference current and the resistance beside it
are deck parameters (iref_ua, iref_shunt), so ``--at`` can sweep them. Output power is the line at twice the input
frequency in the differential output voltage across 100 ohm, over 32 input
periods. Two consecutive windows must agree within 0.1 dB. Mismatch is 20
fixed-seed samples at the typical corner.
