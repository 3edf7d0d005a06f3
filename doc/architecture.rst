Architecture as built
=====================

The IP doubles a 28.5 to 32 GHz synthesizer signal into a balanced 57 to 64 GHz
carrier in IHP SG13G2. A transformer balun (T1) feeds an emitter-coupled cascode
driver on a range-switched tail. The driver runs in limiting, so each side's
current is bounded by the tail and the range pin sets the doubler's drive. A
second transformer (T2) drives a class-B push-push pair biased near cut-off,
whose joined collectors feed one common-base cascode. The output network
resonates the common-node current at 60 GHz, traps 30 GHz and converts to a
balanced 100 ohm load through T3. A bias cell sets the tail from an external
reference current and generates the base and cascode levels.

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
  cascode bases are joined and bypassed by a 0.6 pF MIM in series with 107 ohm
  to ground, fed from vcas_da through 590 ohm. The bypass sits at the centre of
  the cascode row, so the strap to either end is about 25 um (25 pH). The tail is an Nx = 10 device with
  23 ohm (rppd) carrying about 6.6 mA in both ranges and an Nx = 3 device with
  42 ohm (rppd) in series with a thick-oxide NMOS switch (100/0.45 um, about
  18 ohm on) adding about 2.2 mA in the high range. The low-range tail follows the doubler's
  measured slope of about 3 dB of output per dB of drive, which puts the low
  range about 6 dB below the high range at 6 mA. Each base has 165 ohm to vb_da
  and each collector 230 ohm to vcc. Without this damping the bare base and
  cascode ports read a Rollett K below 1 in both modes (the cascode output is
  nearly lossless and the common-mode input shows negative resistance).

Doubler
  Eight Nx = 1 npn13G2 a side with all collectors joined at one node and one
  Nx = 8 common-base cascode above it. The cascode base is bypassed by a
  0.6 pF MIM in series with 8 ohm next to the device. Quiescent bias is about 10 uA per unit device. At 0.2 V peak of
  drive a side the pair gives about 7 mA of second harmonic for about 6.5 mA
  of DC (a doubler-only transient at tt made while sizing, not kept as a
  bench).

Bias cell
  A diode-connected Nx = 1 reference takes iref over 3.0 kohm of rsil and sets
  the tail bases directly. The tail resistors are rppd, so the tail current
  rises about 2900 ppm/K, close to PTAT, which holds the doubler's drive
  against Vt over temperature. A 355 kohm rhigh from vcc keeps about 4 uA in
  the reference when iref is absent. vb_da is a diode-connected device over
  3 kohm fed from vcc through 5.5 kohm (about 1.4 V), and vb_fd is two Nx = 8
  diode-connected devices fed from vcc through 11 kohm (about 10 uA per unit,
  the doubler's density, with 160 ohm of source impedance). Neither level
  depends on iref, so both stages keep defined levels when iref is absent.
  vcas_da and vcas_fd come from separate dividers at 0.82 and 0.79 of vcc
  (about 0.45 and 0.52 V below it). The doubler's is lower so that its pair
  stays below 1.5 V at 2.6 V and 85 C, and its cascode keeps Vce at the trough
  of the output swing. range has a 177 kohm rhigh pull-down, so an open pin
  selects the low range. No HBT has two Vbe across it and no HBT follower has
  its collector on vcc.

Coil networks
  T1 is 443 pH primary to 234 pH secondary with 64 fF across the primary,
  giving about 0.2 V peak a side at the driver bases. T2 is 500 pH to 500 pH
  with 6 fF across the primary, 30 fF and 120 ohm across the secondary. The
  120 ohm shunt sets the interstage Q near 2, so that the drive stays flat
  over the band and the capacitance corners. The output network is a
  T3 primary of 373 pH from fd_out to decoupled vcc, a 230 pH centre-tapped
  secondary with 48 fF across it into the load, and a 380 pH plus 74 fF series
  trap at 30 GHz from fd_out to ground. The output and interstage networks were
  tuned together, so that the output network's tilt over the band offsets the
  doubler's steep response to drive. Capacitors are kit MIM and the shunt is
  kit rsil. The supply has 11 pF of damped MIM decoupling.

Budgets
-------

Typical corner, 2.5 V, 0 dBm in, from the schematic runs of
``signoff run signoff/lodoubler.toml`` quoted in the README.

=====================================  ==================
Quantity                               Value
=====================================  ==================
Driver current through T2, high/low    8.2 / 6.3 mA
Doubler current under drive, high/low  8.4 / 4.8 mA
DC power under drive, high             46 mW
Output power, high / low               +3.3 / -1.7 dBm
Quiescent Vce, largest at 2.6 V        1.30 V
=====================================  ==================

Verification
------------

===============  ==========================================================  ==========================================
Bench            What it runs                                                Rows
===============  ==========================================================  ==========================================
chain            whole circuit, one transient, both ranges at 28.5, 30 and   pout, rejection, pdc, currents, spur,
                 32 GHz, windows 15 ns after the last bias event             drift
band             high range, eight inputs 28.5 to 32 GHz in one transient    flatness, drift
stability        core's driver ports, four-port S-parameters 1 to 100 GHz,   rollett_k, edwards_mu
                 differential and common mode, both ranges
dcop             quiescent point in both ranges, the range pin open, then    vce_max, noref_vce, range_open
                 iref absent in both ranges, in one transient
powerup          supply ramp in the low range, iref after vcc, switch to     function, drive_vce, drift
                 high, back to low
quiet            no drive, a 20 ps differential kick and a 20 ps supply      quiet, kick_decay
                 kick in each range
strap            whole circuit with 25 pH on both cascode base straps, 30    strap_spur
                 GHz in, both ranges
stability_strap  as stability, with the same straps                          strap_rollett_k, strap_edwards_mu
===============  ==========================================================  ==========================================

Benches feed the supply through 1 nH and 0.5 ohm, the input through 50 ohm a
side, iref from a current source with 100 kohm beside it and range through
1 kohm with 50 ps edges. Output power is the line at twice the input
frequency in the differential output voltage across 100 ohm, over 32 input
periods. Two consecutive windows must agree within 0.1 dB. Mismatch is 20
fixed-seed samples at the typical corner.
