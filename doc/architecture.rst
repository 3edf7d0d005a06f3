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

=================  =========  ===================================================
Port               Level      Description
=================  =========  ===================================================
in_p, in_n         top        RF input, 0 dBm from a 100 ohm differential source
out_p, out_n       top        RF output into a 100 ohm differential load
vcc                top, core  supply, 2.4 to 2.6 V
gnd                top, core  ground and substrate
iref               top, core  reference current, 100 uA into the pin
range              top, core  high selects the high range, pulled down inside
da_in_p, da_in_n   core       driver bases, from the T1 secondary
vb_da              core       driver base level, to the T1 centre tap
da_out_p, da_out_n core       driver collectors, to the T2 primary, whose centre
                              tap is fed from decoupled vcc through 12 ohm
fd_in_p, fd_in_n   core       doubler bases, from the T2 secondary
vb_fd              core       doubler base level, to the T2 centre tap
fd_out             core       doubler cascode collector, to the output network
=================  =========  ===================================================

Blocks
------

Driver
  Four Nx = 1 npn13G2 a side in the pair and four in each cascode. The
  cascode bases are joined and bypassed by a 0.6 pF MIM in series with 8 ohm to
  ground, fed from vcas_da through 590 ohm. The tail is an Nx = 10 device with
  23 ohm (rppd) carrying 6 mA in both ranges and an Nx = 3 device with 42 ohm
  (rppd) in series with a thick-oxide NMOS switch (100/0.45 um, about 18 ohm on)
  adding 2 mA in the high range. The low-range tail follows the doubler's
  measured slope of about 3 dB of output per dB of drive, which puts the low
  range about 6 dB below the high range at 6 mA. Each base has 165 ohm to vb_da
  and each collector 230 ohm to vcc. Without this damping the bare base and
  cascode ports read a Rollett K below 1 in both modes (the cascode output is
  nearly lossless and the common-mode input shows negative resistance).

Doubler
  Eight Nx = 1 npn13G2 a side with all collectors joined at one node and one
  Nx = 8 common-base cascode above it. The cascode base is bypassed like the
  driver's. Quiescent bias is about 10 uA per unit device. At 0.2 V peak of
  drive a side the pair gives about 7 mA of second harmonic for about 6.5 mA
  of DC (block run at the typical corner).

Bias cell
  A diode-connected Nx = 1 reference takes iref over 2.4 kohm of rsil and sets
  the tail bases directly. The tail resistors are rppd, so the tail current
  rises about 2900 ppm/K, close to PTAT, which holds the doubler's drive
  against Vt over temperature. A 355 kohm rhigh from vcc keeps about 4 uA in
  the reference when iref is absent. vb_da is a diode-connected device over
  3 kohm fed from vcc through 5.5 kohm (about 1.4 V), and vb_fd is two Nx = 8
  diode-connected devices fed from vcc through 11 kohm (about 10 uA per unit,
  the doubler's density, with 160 ohm of source impedance). Neither level
  depends on iref, so both stages keep defined levels when iref is absent.
  vcas_da and vcas_fd come from separate dividers of 1.8 and 8.2 kohm, about
  0.45 V below vcc. range has a 177 kohm rhigh pull-down, so an open pin
  selects the low range. No HBT has two Vbe across it and no HBT follower has
  its collector on vcc.

Coil networks
  T1 is 443 pH primary to 234 pH secondary with 64 fF across the primary,
  giving about 0.2 V peak a side at the driver bases. T2 is 500 pH to 500 pH
  with 6 fF across the primary, 30 fF and 146 ohm across the secondary. The
  146 ohm shunt holds the interstage response within about 0.2 dB over the
  input band and a 7 % shift of every capacitance. The output network is a
  T3 primary of 373 pH from fd_out to decoupled vcc, a 230 pH centre-tapped
  secondary with 42 fF across it into the load, and a 380 pH plus 74 fF series
  trap at 30 GHz from fd_out to ground. The output and interstage networks were
  tuned together, so that the output network's tilt over the band offsets the
  doubler's steep response to drive. Capacitors are kit MIM and the shunt is
  kit rsil. The supply has 11 pF of damped MIM decoupling.

Budgets
-------

Typical corner, 2.5 V, high range, 0 dBm in, from schematic runs of the
testbenches (signoff sim).

=====================================  ==================
Quantity                               Value
=====================================  ==================
Driver tail, high / low range          7.7 / 5.9 mA
Doubler current under drive, high/low  8.3 / 4.5 mA
DC power under drive, high             42 mW
Output power, high / low               +3.8 / -2.0 dBm
Quiescent Vce, largest at 2.6 V        1.37 V (doubler pair)
=====================================  ==================

Verification
------------

=========  ==========================================================  ==========================================
Bench      What it runs                                                Rows
=========  ==========================================================  ==========================================
chain      whole circuit, one transient, both ranges at 28.5, 30 and   pout, rejection, pdc, currents, spur, drift
           32 GHz, windows 15 ns after the last bias event
band       high range, eight inputs 28.5 to 32 GHz in one transient    flatness, drift
stability  core's driver ports, four-port S-parameters 1 to 100 GHz,   rollett_k, edwards_mu
           differential and common mode, both ranges
dcop       quiescent point in both ranges, then iref absent, then      vce_max, noref_vce, range_open
           the range pin open
powerup    supply ramp in the low range, iref after vcc, switch to     function, drive_vce, drift
           high, back to low
quiet      no drive, a 20 ps differential kick in each range           quiet, kick_decay
=========  ==========================================================  ==========================================

Benches feed the supply through 1 nH and 0.5 ohm, the input through 50 ohm a
side, iref from a current source with 100 kohm beside it and range through
1 kohm with 50 ps edges. Output power is the line at twice the input
frequency in the differential output voltage across 100 ohm, over 32 input
periods. Two consecutive windows must agree within 0.1 dB. Mismatch is 20
fixed-seed samples at the typical corner.
