Design notes
============

Each entry is a failure met while designing the circuit and its layout, with
its cause and the fix. Figures come from schematic runs of the benches at the
corner named, or from transients of the same circuits made while tuning, which
are not kept as benches, unless the entry says they come from the extracted
core.

Doubler dead for the first 15 ns
--------------------------------

The first chain run at tt showed vb_fd at 0.36 V and the doubler off 8 ns
after power-up. vb_fd was fed through 22 kohm into about 2 pF of decoupling
(the bias cell's and the T2 centre tap's), a 44 ns time constant. The
decoupling was cut to 0.2 and 0.5 pF, and the diode bank was doubled to two
Nx = 8 devices fed through 11 kohm, so that 160 uA charges the node within a
few ns. vb_da had the same fault at a 10 ns time constant and got the same
decoupling cut.

Tail current falling 16 % at 85 C
---------------------------------

The tail resistors were rsil (+3100 ppm/K) against an rppd reference, so the
tail fell with temperature. Output power at 85 C then dropped by 5 dB. The
materials were swapped: rsil in the reference and rppd in the tail. The tail
now rises with temperature, close to PTAT.

Output power 7 dB low at ss_hot
-------------------------------

With a temperature-flat tail, ss_hot gave -7.4 dBm in the high range. The
class-B pair conducts in proportion to exp(v/Vt), so at 85 C the same drive
amplitude gives much less second harmonic. The PTAT tail above makes the
drive amplitude track Vt, and the interstage shunt was raised from 90 to
146 ohm. ss_hot then reads about -1 dBm in the high range.

Low range 11 dB below the high range
------------------------------------

A 5 mA low-range tail gave 10.8 dB less output than the 8 mA high range,
because the doubler's slope near this drive is about 3 dB per dB. The fixed
tail segment was raised to 6 mA and the switched segment cut to 2 mA, which
puts the low range about 6 dB down.

Driver K below 1 at the bare ports
----------------------------------

The first stability run gave K of -1.05 and mu of -1.0 in the common mode, and
mu of 0.94 in the differential mode. The cascode output is nearly lossless
(a magnitude of S22 of 1.00 below 10 GHz) and the common-mode input of an emitter-coupled
pair on a current-source tail shows negative resistance (common-mode S11 up to 1.17 in magnitude).
165 ohm from each base to vb_da and 230 ohm from each collector to vcc were
added inside the driver. K is then above 1.4 and mu above 1.06 at every
corner. The added load was taken into T1 and T2, which were tuned again.

Output power low with the first output network
----------------------------------------------

The first output network gave -3 dBm at tt although the doubler gave about
7 mA of second harmonic, because its transimpedance from fd_out to the load
was about 45 ohm. The interstage and output networks were tuned together on a
linear model (driver as a current source, doubler input as 48 fF a side,
cascode output as 36 fF), trading the output network's tilt against the
doubler's slope. The transient then gave +3.8 dBm at tt.

Cascode straps unstable at 100 GHz
----------------------------------

With 50 pH in series with each cascode base bypass (the strap variant of the
stability bench), the driver's common-mode K fell to -0.49 at 100 GHz with an
8 ohm damping resistor. The damping resistor of the driver's bypass was raised
to 107 ohm and the strap estimate halved by placing the bypass capacitor at the
centre of the cascode row (25 um to either end). K with the strap is then
above 1.46 at every corner but ff_cold (0.85). K without the strap fell from
5 to 1.4 at ff_cold with the larger damping resistor.

With 25 pH the 107 ohm bypass still gave K of 0.67 and mu of 0.93 at ff_cold,
and without the strap K of 0.58 and 0.96 at the crossed corners xfss_24_cold
and xfss_24_hot (fast HBT, high resistors and MIM), all in the common mode
between 70 and 100 GHz. The
joined cascode bases look, in common mode, like 20 to 30 fF in series with a
negative resistance (-45 ohm at 50 GHz, -18 ohm at 100 GHz at xfss_24_hot),
because the cascodes act as followers into the capacitive pair collectors.
A bypass reached through the strap turns inductive above its series
resonance (about 40 GHz for 25 pH and 0.6 pF), and an inductive base network
in series with that negative resistance pulls K below 1. A small damping
resistor leaves too little loss, and a large one (about 10 to 160 ohm) still
leaves K below 1 near 100 GHz once the strap's reactance is added. A 30 fF MIM moved the resonance above 100 GHz, but a
sweep to 300 GHz then gave K below 1 between 130 and 240 GHz.

The bypass was therefore moved to the bias side of the 590 ohm feed
resistor, which now sits at the row. The row needs no bypass for the
differential signal, and in common mode it sees about 590 ohm whatever the
strap. The DC level of the cascode bases is unchanged. The lowest K is then
1.91 and the lowest mu 1.19 (xfss_24_cold) over the five locked and sixteen
crossed corners, with and without the straps. With straps of up to 1 nH, K
stays above 1.89 and mu above 1.18.

Flatness over 3 dB at ss_hot and ff_cold
----------------------------------------

With the networks tuned on the linear model, the band run gave 0.5 dB of ripple
at tt but 3.1 dB at ss_hot (falling towards 64 GHz) and 3.05 dB at ff_cold
(rising). The capacitance corners move both the interstage and the output
network, and at fd_out the shift is larger than the 7 % that the tuning
assumed, because the cascode's junction and diffusion capacitances move with
the HBT corner too. These changes were tried, each with the band bench at
ss_hot and ff_cold:

=========================================================  ===============  ===============
Change                                                     ss_hot ripple    ff_cold ripple
=========================================================  ===============  ===============
none (146 ohm interstage shunt, 41.9 fF across T3)         2.81 dB          3.05 dB
320 ohm across the T3 secondary                            not run          3.29 dB
interstage shunt 120 ohm, tail 8 % up                      2.44 dB          3.12 dB
interstage shunt 120 ohm, tail 16 % up                     2.41 dB          3.06 dB
as above, T3 primary 385 pH                                2.41 dB          3.13 dB
as above, T3 primary 395 pH                                2.41 dB          3.19 dB
interstage shunt 120 ohm, tail 16 % up, 48 fF across T3    2.50 dB          2.43 dB
interstage shunt 120 ohm, tail 22 % up, 48 fF across T3    2.48 dB          2.37 dB
=========================================================  ===============  ===============

The lower interstage shunt flattens the ss_hot side, and the larger capacitor
across the T3 secondary moves the output network's response down, which
flattens the ff_cold side. The last line was kept. It costs about 1 dB of
margin on pout_high at ss_hot (-2.0 dBm at 60 GHz, -3.8 dBm at 64 GHz) and
raises the DC power at tt to 46 mW.

Crossed corners
---------------

The blocks' shortest benches (stability, stability_strap, dcop, drive, band
and chain) were run once, outside CI, at the sixteen crossings of
crossings/lodoubler.toml: HBT and MOS slow or fast against resistors and MIM
slow or fast, at 2.4 and 2.6 V and at -20 and 85 C, and resistors against
MIM at the hot low-supply points (``make crossings``, with the chain, band
and drive runs repeated at the kept reltol of 5e-4). The first schematic
failed at xfss_24_hot (doubler 17.2 mA, driver 10.1 mA, K 0.957) and at
xsff_24_hot (pout_high -8.1 dBm, pout_low -13.7 dBm), which the entry below
describes. The schematic described here holds every row at every crossing.
The worst figures, from ``make crossings`` with the benches' timelines of the
second CPU cut (the last entry):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of the sixteen crossings
   * - pout_high
     - at least -4 dBm
     - 0.02 dBm (xsfs_24_hot)
   * - pout_low
     - at least -12 dBm
     - -6.45 dBm (xsfs_24_hot)
   * - flatness
     - at most 3 dB
     - 2.16 dB (xsss_26_hot)
   * - band_pout_min
     - at least -4 dBm
     - -1.62 dBm (xsfs_24_hot)
   * - rollett_k and edwards_mu, with and without straps
     - at least 1
     - 2.30 and 1.25 (xfss_24_cold)
   * - vce_max, noref_vce (2.6 V)
     - at most 1.5 V
     - 1.37 V (xfss_26_hot), 1.43 V (xfsf_24_hot)
   * - drive_vce (2.6 V)
     - at most 1.5 V
     - 1.38 V (xsff_24_cold)
   * - driver_current_high and low
     - at most 10 and 8 mA
     - 8.69 and 6.35 mA (xffs_24_hot)
   * - spur
     - at most -50 dBm
     - -56.4 dBm (xfsf_24_hot)
   * - range_open
     - at most 2 %
     - 0.17 % (xfff_24_cold)
   * - chain_drift and band_drift
     - at most 0.1 dB
     - 0.021 dB

On the extracted core with the retuned networks (commit 26dd119), ``make
crossings`` again held every row at every crossing. The worst were pout_high
1.20 dBm and pout_low -5.09 dBm (xsfs_24_hot), flatness 2.08 dB (xsff_24_hot),
the band's lowest point -0.35 dBm (xsfs_24_hot), K 1.21 and mu 1.058
(xfss_26_cold), spur -55.8 dBm (xfss_26_hot) and drive_vce 1.39 V
(xsff_24_cold).

DC power and the doubler's current are rows at tt alone. At the crossings
they reach 66.4 mW and 15.0 mA (xfss_26_hot, fast HBT against high resistors
at 85 C), where the drive over Vt is largest. Two of the crossings,
xfss_24_hot and xsff_24_hot, are held in CI by signoff/crossed.toml.

Output power following the resistor to HBT corner ratio
-------------------------------------------------------

At 2.4 V and 85 C with the kit's corners crossed, the first schematic drew
17.2 mA in the doubler and 10.1 mA in the driver (HBT and MOS fast, resistors
and MIM slow, corner xfss_24_hot), and gave -8.1 dBm in the high range and
-13.7 dBm in the low range with the pairing reversed (xsff_24_hot). These are
probe runs of the same circuit, high then low range at 30 GHz. The drive at
the doubler bases is the tail current times the interstage resistance. The
tail was set by iref over an rsil resistor against rppd in the tail, and the
interstage shunt was rsil too, so the drive went as rsil squared over rppd
(18 % between the resistor corners, 3 dB of output per dB of drive). The tail
bases also hung on the 90 uA reference node, and the tail's base current (up
to about 35 uA) moved with the HBT's current gain, which the card puts
between about 140 (wcs) and 480 (bcs).

The tail is now set from a Widlar cell on iref, whose current goes as Vt
over rppd, through a PMOS mirror into a 420 uA tail reference, so the tail's
base current shifts it by a few percent at most. The first version of the
shunt was rppd, which made the drive independent of the sheet but left the
slow-HBT corners 6 dB below tt at equal drive over Vt (-9.7 dBm in the low
range at ss_hot). The shunt then went back to rsil, so the drive follows
rsil times rppd^-0.7 (9 % between the resistor corners) and rises with
temperature. The driver current at xfss_24_hot fell to 7.3 mA and the high
range at xsff_24_hot rose to -0.15 dBm, with 150 ohm of rsil.

High range not settled 16 ns after power-up
-------------------------------------------

The first PTAT cell had a 50 uA Widlar current and 1 um PMOS gates with a
150 fF gate capacitor. About 0.7 pF of gate had to be pulled 1.2 V down by
50 uA, so the tail took 17 ns to come up and two windows of the high range
disagreed by 1.8 dB at tt. The Widlar current was raised to 105 uA, the PMOS
gates shortened to 0.5 um and the gate capacitor removed. The mirror is now
on within about 2 ns and the drift between windows is below 0.01 dB.

Flatness 3.2 dB at ss_hot with a 165 ohm rsil shunt
---------------------------------------------------

Raising the rsil shunt to 165 ohm gave every corner at least -1.3 dBm at
60 GHz, but the band run at ss_hot read 3.23 dB of ripple. At 85 C and slow
resistors the shunt is 18 % and 14 % above its typical value, so the
interstage Q is highest at the corner where the networks are tuned lowest.
The shunt became 140 ohm, 80 ohm of rsil and 60 ohm of rppd split about the
axis, which lowers the drive's temperature coefficient from about 5300 to
4000 ppm/K. The high-range tail segment was raised to keep the high-range
drive, the T2 secondary capacitor went from 29.5 to 25 fF and the T3
secondary capacitor from 48 to 44 fF. Band runs of the last change:

================================  ==============  ==============  ==============
Change                            ss_hot ripple   ss_hot lowest   ff_cold ripple
================================  ==============  ==============  ==============
165 ohm rsil                      3.23 dB         -0.69 dBm       1.93 dB
140 ohm rsil and rppd, 48 fF      2.82 dB         -1.67 dBm       1.51 dB
as above, T3 44 fF                2.86 dB         -1.17 dBm       1.75 dB
as above, T2 27 fF                2.53 dB         -0.68 dBm       1.84 dB
as above, T2 25 fF (kept)         2.26 dB         -0.34 dBm       1.92 dB
================================  ==============  ==============  ==============

Bias cell off with iref absent
------------------------------

A review of the new cell worked the case of an absent reference with the
bench's 100 kohm beside the pin. The reference then carries nanoamperes, the
PMOS mirror is off and the Widlar collector rises to vcc less a PMOS
threshold, 2.0 to 2.4 V at 2.6 V. The doubler pair also rose to 1.5 to 1.6 V,
because vb_fd collapsed and its cascode carried almost nothing, and a
transient in that state stopped with a time step too small. A cascode with
its base on vb_da now holds the Widlar collector near 0.65 V, and a 35 kohm
rhigh from the doubler's common collector node to ground keeps about 30 uA
in its cascode. The dcop run then reads at most 1.43 V with iref absent
(doubler pair, xfss_24_hot at 2.6 V) and runs at every corner. The Widlar
cascode is a Vce group of its own in dcop and drive, and reads at most
1.17 V (ff_cold at 2.6 V, iref absent; ``signoff sim signoff/lodoubler.toml
dcop drive`` at the five locked corners).

DC power at the limit
---------------------

With the high-range tail segment raised for the band, the chain at tt read
49.6 mW against the 50 mW limit. The doubler drew 9.7 mA, and the slow-HBT
cold corners were the weakest (-1.2 dBm at xsff_24_cold) while the hot ones
had 2 to 4 dB more. Lowering the drive's temperature coefficient (the mixed
shunt above) moved output from the hot to the cold corners, which allowed
the high-range segment to come down from 2.7 to 2.4 mA. The chain at tt then
read 47.8 mW, and 48.2 mW after the interstage retuning. A chain run with an
ideal 100 uA reference (nothing beside the pin, 8 % more current into it
than the bench's source with 100 kohm beside it) read 50.27 mW, because the
tail follows iref logarithmically and the doubler answers the drive steeply.
The high-range segment came down to 2.2 mA. The chain at tt now reads
46.8 mW with the bench's source and 48.8 mW with an ideal one, and the band's
lowest point at ss_hot is -0.67 dBm.

CI over its CPU budget
----------------------

A clean clone took 228 CPU-minutes, about half of it in the chain's 25 runs
(five corners and 20 mismatch samples), because every transient is bound by
its 0.5 ps maximum step (the spur search needs eight samples a period at
200 GHz) and about 25 of the chain's 54 ns were settling. These changes were
kept. Each was compared with the earlier settings on the same circuit (the
one described here) at tt, and, for the chain, on the first three mismatch
samples:

- reltol 5e-4 in place of 1e-4 in chain, band, powerup, drive and strap,
  with the 0.5 ps maximum step kept;
- windows 0.8 ns after a frequency step in place of 2 ns, and 10 ns after a
  range switch in place of 15 ns (the output is within 0.03 dB of its 15 ns
  value by then, and the drift rows still read below 0.02 dB);
- a short drive bench for drive_vce in place of a second powerup run at
  2.6 V at every corner (it reads within 1.1 mV of the powerup windows at tt,
  ss_cold and ff_hot);
- the two crossings that the first schematic failed run in a configuration
  of their own (chain, stability and stability_strap), not as corners of
  every bench.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Earlier settings
     - Kept settings
     - Move
   * - chain pout_high at 28.5, 30 and 32 GHz
     - 4.280, 4.728, 4.424 dBm
     - 4.278, 4.699, 4.373 dBm
     - -0.051 dB at most
   * - chain pout_low at 28.5, 30 and 32 GHz
     - -2.116, -1.605, -2.026 dBm
     - -2.101, -1.613, -2.050 dBm
     - -0.024 dB at most
   * - chain driver and doubler current, high
     - 7.379 and 9.029 mA
     - 7.382 and 8.977 mA
     - -0.6 % at most
   * - chain pdc_high
     - 46.92 mW
     - 46.82 mW
     - -0.2 %
   * - chain pout_high, samples 1 to 3
     - 5.608, 4.254, 3.878 dBm
     - 5.556, 4.237, 3.852 dBm
     - -0.076 dB at most (any frequency)
   * - chain rejection, sample 1 (the worst), high and low
     - 51.89 and 51.88 dBc
     - 51.71 and 51.83 dBc
     - -0.18 and -0.05 dB
   * - chain rejection, samples 2 and 3, high and low
     - 67.9, 71.7, 66.6, 69.2 dBc
     - 69.5, 71.7, 67.0, 69.7 dBc
     - +1.6 dB at most
   * - band pout, 57 to 64 GHz
     - 4.25 to 4.76 dBm
     - 4.26 to 4.72 dBm
     - -0.055 dB at most
   * - band ripple
     - 0.505 dB
     - 0.466 dB
     - -0.039 dB
   * - powerup pout_high, low_first, low_return
     - 4.731, -1.672, -1.607 dBm
     - 4.682, -1.718, -1.628 dBm
     - -0.049 dB at most
   * - strap pout_high and low
     - 5.718 and -0.471 dBm
     - 5.720 and -0.475 dBm
     - -0.004 dB at most
   * - drive_vce at 2.6 V (powerup to drive)
     - 1.3069 V
     - 1.3063 V
     - -0.6 mV

The chain's and strap's spur lines (-67 to -77 dBm) and the nominal
rejection at tt without mismatch (80 to 98 dBc) are at the simulator's
numerical floor and move by several dB with any setting, so they are not
compared. Rejections of 67 to 72 dBc (samples 2 and 3) moved by up to
1.6 dB. At that level the earlier settings themselves read about 2 dB away
from a run at a 0.25 ps step, so the move is within the simulator's
accuracy there, and the worst sample, which sets the rejection rows, moved
0.18 dB. Three changes were tried and dropped. reltol 1e-3 cost the same
CPU as 5e-4 but raised the simulator's floor of non-harmonic lines at the
fast-HBT crossings to -52.7 dBm (xfss_24_hot, 11.6 GHz beside the carrier,
-62.6 dBm at 5e-4 and -62.8 dBm at 1e-4), 2.7 dB short of the spur limit, and
read output power 0.22 dB low there. At ff_cold the chain and strap still
read -57.0 and -55.9 dBm at 5e-4. Whether those lines are the simulator's
floor or the circuit's was not run at 1e-4. A 0.6 ps maximum step moved the band by
up to -0.23 dB. Earlier kicks in the quiet bench moved its slowest decay from
49.6 to 45.7 dB, because the driver's common mode still drifts thermally
18 ns after power-up.

With these changes and at most four signoff jobs at a time (eight ngspice
runs on eight cores cost about 15 % more CPU each), the whole ``.ci/run``
took 139.2 CPU-minutes (149.6 with eight jobs), above the 110 CPU-minute
aim, which the next entry answers. The chain's 25 runs take about half, and each is bound by
the 0.5 ps step and by the thermal settling (15 ns after power-up and 10 ns
after the range switch).


CI still over its CPU budget after the first cut
------------------------------------------------

After the first cut the chain still waited 16 ns after the supply ramp, 10 ns
after the range switch and 0.8 ns after each frequency step, and the quiet
bench, which drives nothing, ran at a 0.4 ps step. Sliding windows over the
kept runs showed how much of that wait the figures need. At tt the high
range reads within 0.025 dB of its 16 ns value from 8.5 ns on, ss_cold
(the slowest start-up of the five corners) from 10.5 ns, and the output is
within 0.01 dB of its later value 0.3 ns after a frequency step. The low
range drifts by about 0.01 dB/ns for as long as it runs, so 8 ns after the
switch reads at most 0.03 dB above 10 ns. These changes were kept:

- windows 10 ns after the supply ramp (chain, band, strap, drive), 13 ns
  after the reference (powerup, whose reference now comes at 2 to 3 ns),
  8 ns after a range switch, and in the band 0.5 ns after a frequency step
  (the chain keeps 0.8 ns, below);
- a 0.6 ps maximum step in quiet, which reads the same decays and lines to
  1e-4 dB as 0.4 ps at tt and ff_cold, 34 % faster;
- a 0.8 ps maximum step in drive, whose only figure is a cycle-averaged Vce;
  it reads 2.9 mV higher at tt (1.3092 against 1.3064 V at 0.5 ps on the
  same timeline);
- reltol 1e-4 in strap, whose only row is strap_spur. At 5e-4 the largest
  non-harmonic line at ff_cold swung between -50.8 and -59.5 dBm when the
  window moved by 0.25 ns, a floor of numerical error around the carrier;
  at 1e-4 it stays between -57.6 and -60.3 dBm. At 5e-4 the strap's high
  range there also read 0.12 dB above 1e-4 (7.15 against 7.03 dBm). The
  shorter timeline pays for the tighter tolerance.

Three changes were tried and dropped. A 0.5 ns wait after the chain's
frequency steps left the previous carrier's ring-down at -53.7 dBm three
bins from the new carrier at xfsf_24_hot (``make crossings``), where 0.8 ns
reads -56.4 dBm; the spur row would have judged a settling tail, so the
chain keeps 0.8 ns, and only the band, which has no spur row, waits 0.5 ns.
Starting the chain from an operating
point with the supply already on reads 0.14 dB low at tt after the same
driven time, because the start-up warms the devices before the drive's own
heating settles, and the operating point does not. The KLU solver took 9.6 s
against 9.4 s for Sparse over 5 ns of the chain (four alternating runs each,
on a host whose times scatter by about 15 %), so it was not used.

Each figure at tt against the settings before this cut, on the same circuit,
and the chain's first three mismatch samples:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Before
     - After
     - Move
   * - chain pout_high at 28.5, 30 and 32 GHz
     - 4.278, 4.699, 4.373 dBm
     - 4.249, 4.676, 4.362 dBm
     - -0.029 dB at most
   * - chain pout_low at 28.5, 30 and 32 GHz
     - -2.101, -1.613, -2.050 dBm
     - -2.101, -1.613, -2.049 dBm
     - 0.001 dB at most
   * - chain driver and doubler current, high
     - 7.382 and 8.977 mA
     - 7.402 and 8.938 mA
     - -0.4 % at most
   * - chain pdc_high
     - 46.82 mW
     - 46.79 mW
     - -0.1 %
   * - chain pout_high, samples 1 to 3
     - 5.556, 4.237, 3.852 dBm
     - 5.541, 4.210, 3.831 dBm
     - -0.026 dB at most
   * - chain rejection, sample 1 (the worst), high and low
     - 51.71 and 51.83 dBc
     - 51.70 and 51.83 dBc
     - -0.02 dB at most
   * - chain rejection, samples 2 and 3, high and low
     - 69.49, 71.66, 66.96, 69.66 dBc
     - 69.63, 71.65, 66.97, 69.64 dBc
     - +0.14 dB at most
   * - band pout, 57 to 64 GHz
     - 4.258 to 4.724 dBm
     - 4.230 to 4.712 dBm
     - -0.029 dB at most
   * - band ripple
     - 0.466 dB
     - 0.483 dB
     - +0.017 dB
   * - powerup pout_high, low_first, low_return
     - 4.682, -1.718, -1.628 dBm
     - 4.674, -1.724, -1.623 dBm
     - 0.008 dB at most
   * - strap pout_high and low
     - 5.720 and -0.475 dBm
     - 5.678 and -0.464 dBm
     - -0.042 dB at most
   * - quiet kick_decay, out_max, driver_cm_max
     - 49.791 dB, -178.03 and -75.769 dBm
     - 49.791 dB, -178.03 and -75.769 dBm
     - none
   * - drive_vce at 2.6 V
     - 1.3063 V
     - 1.3092 V
     - +2.9 mV

The spur lines at tt (chain -76.0 to -73.1 dBm, strap -68.3 to -71.3 dBm) and
the rejection without mismatch (96 to 100 dBc) are at the simulator's floor and
are not compared. At the binding corners the chain's pout_high moved from
0.969 to 0.983 dBm at ss_cold and from 6.805 to 6.713 dBm at ff_cold, the
band's lowest point at ss_hot from -0.67 to -0.665 dBm, and the chain's spur
at ff_cold from -57.0 to -59.9 dBm.

A fresh clone of commit f4589e3 ran ``.ci/run`` in 65.8 CPU-minutes with at
most four signoff jobs, under the 110 CPU-minute aim. The earlier deck's
chain took 104 s at tt alone on that machine against 144 s on the machine of
the 139.2 CPU-minute run, so about half of the drop is the machine and half
the benches (README).

Doubler current over its budget
-------------------------------

Under drive the doubler draws 8.94 mA in the high range and 4.48 mA in the
low range at tt, against budgets of 6.5 and 4 mA. Its DC current follows the
second harmonic that it delivers, so each attempt below traded output power
for current. Each was run with the chain at tt and the band at ss_hot
(``signoff sim``, schematic), the first also at ss_cold and at the crossing
xsfs_24_hot:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Doubler current at tt, high and low
     - pout_high at tt
     - Lowest band point
   * - Interstage shunt 119 ohm in place of 140 ohm (less drive)
     - 6.56 and 3.13 mA
     - 1.90 dBm
     - -2.99 dBm at ss_hot, -4.19 dBm at xsfs_24_hot
   * - vb_fd mirror 53 uA in place of 158 uA (lower pair bias)
     - 0.13 mA, the pair starves
     - -48.7 dBm
     - -31.1 dBm at ss_hot
   * - Twice the vb_fd diode area, 32 units (18 mV lower bias)
     - 7.21 mA (high)
     - 2.87 dBm
     - -2.75 dBm at ss_hot

Less drive reaches the budget at about 2.8 dB less output at every corner,
which puts the band's lowest point at xsfs_24_hot 0.19 dB under the carrier
limit (and pout_high at ss_cold at -2.06 dBm). A weaker vb_fd feed lets the
pair's rectified base current pull its bias down until the pair turns off.
A lower bias from more diode area saves about the same current per dB of
output as less drive. The budget and the carrier level at the crossings
cannot both be held at this drive, so the circuit keeps its output and the
two current rows stay listed with their figures. A larger load impedance at
the doubler (a different output balun ratio) was not tried, because it
raises the tank's Q at the band edges, where the flatness row already reads
2.27 dB at ss_hot.

Fundamental at 38 dBc on the first extraction
---------------------------------------------

The first drawn core passed DRC and LVS, but the chain on its extraction read
38.3 dBc of fundamental rejection at tt without any mismatch, against more
than 90 dBc on the schematic. Both pairs had been interleaved as p n p n | n p
n p, which is common-centroid but leaves each side's set of units symmetric
about the axis by itself, so the p and n wiring had different shapes. The
doubler's base trees read 55.5 and 47.0 fF, and the driver's emitter-side
collector nets 11.7 and 15.9 fF. A bypass MIM over one half of the driver
added 1.5 fF to one input. Both pairs were redrawn with an order that is
common-centroid and mirror-swapped (n p p n | p n n p in the driver, n n p p
p p n n | p p n n n n p p in the doubler), the p wiring drawn as the mirror of
the n wiring with a symmetric crossing at the axis, and the bypass moved onto
the axis. Every p and n net of the extraction then agrees within 0.25 fF, and
the nominal rejection on the extraction rose to 68.4 and 64.4 dBc (high and
low range, tt).

Drive cost of the extracted MOS fingers
---------------------------------------

Magic extracts each finger of the range switch and of the PMOS mirror as a
device of its own, 35 MOS devices in place of 4, and the chain on the
extraction took 143 s of CPU at tt against 76 s on the schematic, a quarter of
it in the PSP model. layout/merge_fingers.py joins parallel fingers (same gate,
bulk, model and length, drain and source in either order) into one device
with summed width and junction areas, which cut a 6 ns run from 25.6 to 18.5 s
and left dcop's figures within 0.1 mV. The benches simulate this netlist; LVS
and the core's own row use Magic's.

Output falling across the band on the extraction
------------------------------------------------

With the p and n wiring balanced, the band on the extraction still fell from
3.4 dBm at 57 GHz to -2.9 dBm at 64 GHz at tt. The pair's drive at fd_in was
flat within 0.4 dB, but the 60 GHz voltage at the common node cn fell 5 dB
with it. cn carried 57 fF of wiring (a metal 1 plate under the base rows),
against the cascode's emitter impedance of a few tens of ohms, so it diverted
the output current, more at the top of the band. Scaling that capacitance to
30 % in the netlist gave back 1 to 3 dB. cn was redrawn in two steps. Narrow
straps brought it to 20 fF, but carried about 20 mA/um and up to 22 ohm from
the farthest pair unit, so the final version turns the cascode row upside
down, lifts each pair collector straight into a metal 2 band between the
cascode emitter pads and sizes every segment of cn and fd_out for 13.2 mA
(ff_hot) at 1 mA/um in metal 1 and 2 mA/um above, with at most 1.7 ohm of
metal from any unit. cn then reads 32 fF and fd_out 25 fF. The 1.5 um fd_out
column above the doubler was widened to 6.8 um for the same current.

The networks were then retuned on the extraction with band runs at tt and
ss_hot. The T2 tuning capacitors came down by the extracted wiring at its
ports (2 and 4 fF in place of 6.1 and 25 fF), T2's secondary from 500 to
380 pH, and the T3 primary from 373 to 330 pH with 38 fF in place of 44 fF
across its secondary. A few of the runs on the way (band ripple at tt and
ss_hot):

.. list-table::
   :header-rows: 1

   * - Networks, on the final doubler
     - Ripple at tt
     - Ripple at ss_hot
   * - as on the schematic
     - 1.65 dB
     - 3.07 dB
   * - T2 secondary 400 pH, T3 primary 350 pH
     - 1.03 dB
     - 2.34 dB
   * - T2 secondary 420 pH, T3 primary 310 pH
     - 1.38 dB
     - 2.78 dB
   * - T2 secondary 380 pH, T3 primary 330 pH (kept)
     - 0.49 dB
     - 1.49 dB

Shared emitter return of the doubler
------------------------------------

The pair's second-harmonic current returns through the emitter ground strip
under the row, which a capacitance-only extraction treats as one ideal node.
The strip is 95 um long, metal 1 and 2 over 3.0 um and metal 3 to 5 over
5.25 um, tied to the core's ground at both ends. From its squares (0.110 ohm
per square in metal 1, 0.088 above) the metals in parallel give 0.198 ohm
from the middle to one end, and a current fed evenly along the row sees a
third of that through each half, 0.033 ohm with the halves in parallel. At
1 pH/um the same reasoning gives about 8 pH. With the sixteen emitters moved
onto 0.033 ohm and 8 pH to ground in the extracted netlist (a one-off run of
the band bench at ss_hot, not a bench of CI), the band's lowest point fell
from 0.59 to -1.51 dBm and its ripple rose from 1.62 to 2.32 dB, so the
carrier stays above the -4 dBm limit with 2.5 dB to spare.

Model of the output power
-------------------------

The model's 60 GHz output power must lie within 1 dB of the transistors' at
every corner. Each step below was run with the model bench (``signoff sim``)
on the extraction of the layout of commit 81db0d0, the first two at tt only.

.. list-table::
   :header-rows: 1

   * - Output model at fd_out
     - Error, high range
     - Error, low range
   * - Held run's Norton current into the quiescent transimpedance (AC, core at its quiescent point)
     - -0.08 dB at tt
     - -0.72 dB at tt
   * - The same, with the cascode biased at the driven average current in the AC run
     - +1.8 dB at tt
     - +1.8 dB at tt
   * - Conversion admittance from 60 GHz test voltages at 0.3 and 1.0 V, self-consistent swing
     - +1.44 dB at ff_hot
     - 0.3 dB or less
   * - The same at 0.3, 0.8, 1.2 and 1.6 V (kept)
     - +0.75 dB at ss_hot
     - 0.33 dB or less

The quiescent transimpedance misses how the driven cascode loads fd_out: in
the low range the chain carried 9 % more effective 2f current than the held
run, although each pair side's own 2f current agreed within 0.2 %. Biasing
the cascode at its average current overshoots, because its output admittance
is far from linear in its current. The conversion admittance, taken under
drive with a test voltage on fd_out as a cosine and a sine, keeps the pump's
own time-varying state. Two amplitudes up to 1.0 V missed the clipping of
the cascode at the fast corners, where the free swing reaches 1.3 V, so four
amplitudes up to 1.6 V are kept.

The first frequency model scaled the Norton current with the quiescent
interstage transimpedance, which rises across the band while the driven
interstage does not, so the model's band rose by 1.5 dB where the
transistors fall by 0.5 dB. The held run now measures the Norton current at
28.5, 30 and 32 GHz in, and the core's susceptance at fd_out scales with
frequency. At 64 GHz out the model still reads up to 1.3 dB above the band
bench (ss_hot), because the conversion admittance is taken at 30 GHz in only.

Impedance at fd_out and at the cascode base
-------------------------------------------

The oneport bench drives a 1 A AC current into fd_out and into the doubler's
cascode base (cas_fd) of the whole circuit at its quiescent point, in each
range, from DC to 200 GHz. An oscillation can only start where the node's
total susceptance is zero and its conductance negative (the one-port condition
of Microwave Engineering, fourth edition, section 13.2, in admittance form).
The impedance is real there with the sign of the conductance, so the two rows
take the smallest real part of the impedance wherever its imaginary part is
zero or changes sign (DC included) and require it to be positive. On the
extraction (``signoff sim`` of the oneport bench at commit c503498) fd_out reads 5.8 ohm at tt, ss_hot, ff_hot and xfss_24_hot (the
trap's series resonance, with the tank at 98 to 114 ohm), and cas_fd,
capacitive over the whole band, reads its DC resistance of 2.0 to 2.5 kohm.
The check cannot see a pole of the impedance in the right half-plane that
comes with a zero there.

Peak current of a doubler unit
------------------------------

The unit bench runs the drive bench's timeline with each pair side's
collectors joined to the common node through a 0 V source in the extracted
netlist, and divides each side's peak terminal current by its eight units
(equal in the capacitance-only extraction, with no mismatch or wiring
resistance). The limit is the 3 mA up to which the kit's npn13G2 model card
states its model valid for Nx = 1. In the high range one unit peaks at 2.52 mA
at tt, 2.01 mA at ss_hot, 2.98 mA at ff_cold, 3.12 mA at ff_hot and 3.40 mA at
xfss_24_hot (the low range at most 1.75 mA; ``signoff sim`` of the unit bench
at commit c503498 on the extraction). The .ci/run of 86e16ee, on the layout
redrawn for current, reads 2.53 mA at tt and 3.11 mA at ff_hot, so the row
stays pending. After the driver's DC routing was redrawn the doubler is driven
a little harder, and the .ci/run of bcdcbea reads 2.60 mA at tt and 3.18 mA
at ff_hot. The
bench keeps the drive bench's 0.8 ps step for its CPU time, and that step
reads low at the fast corners, because the gear integration damps the driver's
harmonics: ff_cold reads 3.15 mA at 0.15 ps and ff_hot 3.19 mA at 0.25 ps
(reltol 1e-4).

Three ways to lower the peak were tried on the extraction of commit 9aeb157
with ``signoff sim``, each recorded in doc/attempts. Less drive from a
smaller interstage shunt holds the peak only where the carrier at
xsfs_24_hot falls to -4.25 dBm once the pair's shared emitter return is put
into the netlist. A ninth unit a side removes 7 % of the peak and tilts the
band. Eleven units a side with T2's secondary cut from 380 to 300 pH bring
the peak to 2.51 mA at ff_hot and 2.73 mA at xfss_24_hot while the band low
point rises to 1.62 dBm at ss_hot, so more units are the fix. A side of nine
or eleven has no single-row common-centroid order in which every unit faces
the other side, so the fix is a redraw of the pair row with twelve units a
side, which also carries the split vb_fd diodes. Until then the row stays
pending.

The same runs repeat the doubler current's first attempt on the extraction.
A shunt at 0.76 of its value meets both current budgets with the band's
lowest point at -3.54 dBm at xsfs_24_hot, and with the emitter return that
falls to -4.61 dBm at the locked ss_hot corner, so the current rows stay out
of reach.

Doubler cascode level between two Vce limits
--------------------------------------------

At DC the doubler's pair and its cascode share the supply. fd_out sits at vcc
through T3, and the common node cn sits one cascode Vbe below vcas_fd, 0.76 V
at tt with the quiescent 0.19 mA (extraction of commit 81db0d0). With k the ratio of the vcas_fd divider,
the pair sees k vcc less that Vbe and the cascode the rest of the supply. At
2.6 V and tt both read 1.30 V on the extracted core (dcop with ``signoff
sim``), so k can move from its 0.79 to about 0.71 or 0.87 before one of them
passes 1.5 V. The Vbe falls at 85 C, which narrows the upper side, and rises
at -20 C, which narrows the lower side.

A factor of two on either resistor of that divider leaves the window, so the
vce_max row catches such a slip. The planted fault cascode_bias draws xrtf
at half its width, which doubles its resistance (k of 0.66), and reads
1.65 V on the cascode at tt and 1.58 to 1.71 V over the five corners, on the
extracted core of the patched copy. Half the resistance in xrtf instead
(k of 0.88) reads 1.54 V on the pair at tt, in a single run on an edited
extraction. The driver's divider has no such window, because the
driver pair's Vce is k vcc less vb_da and stays near 1.1 V even with vcas_da
at vcc. Only a lower vcas_da, which adds to the driver cascode's Vce, can
fail the row. Half the bottom resistor of that divider reads 1.46 V on the
driver cascode at tt and 1.52 V at ss_cold (dcop at the five corners on an
edited extraction), so the row catches it at ss_cold alone.

The first version of the fault drew the bottom resistor xrbf 2 um wide
instead. It was caught by vce_max too, but the wider body broke the contact
and metal 1 spacing to xrtf, 2.8 um away, so DRC would have caught it first.
The kept version narrows xrtf, which DRC and LVS both pass.

Transient step at the fast corners
----------------------------------

The chain bench integrates with gear at a 0.5 ps step, which the spur search
needs and which CI can afford for 25 runs. At ff_cold that step damps the
driver's harmonics, so the doubler reads low. Four one-off runs of the chain
bench at ff_cold (``signoff sim`` of copies of commit bc9604e with the step or
method changed in the deck, on the extraction) gave:

.. list-table::
   :header-rows: 1

   * - Method and step
     - pout_high
     - pout_low
     - idbl_low
     - spur
   * - gear, 0.5 ps (CI)
     - 7.07 dBm
     - 2.12 dBm
     - 5.07 mA
     - -63.4 dBm
   * - gear, 0.25 ps
     - 7.27 dBm
     - 2.86 dBm
     - 5.38 mA
     - -63.4 dBm
   * - gear, 0.125 ps
     - 7.34 dBm
     - 3.03 dBm
     - 5.46 mA
     - -67.6 dBm
   * - trap, 0.5 ps
     - 7.24 dBm
     - 2.87 dBm
     - 5.39 mA
     - -52.1 dBm

Gear converges at second order, so the 0.5 ps figures of the low range at
ff_cold lie about 1 dB under the converged output power and 8 % under the
converged doubler current. The trapezoidal rule reaches the 0.25 ps figures at
0.5 ps but adds a numerical line at -52 dBm, which would mask the spur row, so
gear at 0.5 ps is kept. The bias makes the rows with a lower limit
(pout_high, pout_low, band_pout_min, function) read on the safe side at the
fast corners, while rows with an upper limit that grow with the doubler's
current (unit_peak, and the doubler current rows, which are judged at tt
only) read low there. The unit bench's own step study at ff_cold (2.98 mA at
0.8 ps, 3.15 mA at 0.15 ps) agrees. A halved step for the whole chain would
cost about 50 more CPU-minutes than the CI budget allows.

Current density of the drawn core
---------------------------------

``make density`` checks the drawn core's main DC paths against the average
DC limits of the kit's technology LEF (DCCURRENTDENSITY AVERAGE):

==================  ================
Layer               Limit
==================  ================
Metal1              1 mA/um
Metal2 to Metal5    2 mA/um
TopMetal1           15 mA/um
TopMetal2           16 mA/um
Via1 to Via4        0.4 mA per cut
TopVia1             1.4 mA per cut
TopVia2             10 mA per cut
==================  ================

layout/current_paths.txt lists each path with its current, the figure it
comes from, and its cross-sections: cut lines across the path at its
narrowest point on each metal, whose crossed widths are added, and via boxes
where the current changes layer, whose cuts are counted. layout/density.py
flattens the GDS, extracts the metal nets with their labels and counts only
the path's own net, so a cut line that crosses another net, ends inside its
own conductor or crosses nothing fails the check, as does a missing layer.
Currents are the largest bench figure with 15 % added: the doubler's
11.52 mA (xfss_24_hot, ``make crossings`` on the extracted core), the
driver's 8.81 mA through T2 (chain, ff_hot) and the core's own vcc current
of 2.94 mA (dcop, ff_hot). Branches that no bench prints take their typical
values times 1.34, the ratio of that vcc current to the 2.2 mA that the bias
cell and the collector resistors draw at tt.
Ground is taken to leave at the gnd port and vcc to enter at the vcc port.
The devices' own terminals and the generators' resistor heads are not
checked, and the doubler's cn band assumes that its pair and cascode units
share the current evenly.

On the layout of commit 81db0d0 the doubler, sized by hand, passed. Its
tightest path is the fd_out column (6.8 um of metal 3 for 13.2 mA, margin
1.03). The driver and the supply rails were not sized for current, and 26 of
the 43 paths missed, the worst by more than ten times:

=========================  =======  ==========================  =======
Path                       Current  Narrowest section           Margin
=========================  =======  ==========================  =======
driver ground taps         11.4 mA  one via3 cut a side         0.07
driver collector tracks    5.7 mA   0.5 um of metal 1           0.09
driver tail column taps    11.4 mA  two via2 cuts a side        0.14
vcc feed to the bias cell  2.2 mA   one via3 cut                0.18
fixed tail resistor lead   8.3 mA   two via2 cuts a side        0.19
gnd port and left rail     26.9 mA  3 um of metal 5             0.22
driver pair tail band      5.7 mA   0.7 um of metal 2           0.25
vcc port                   3.4 mA   0.8 um of metal 4           0.47
=========================  =======  ==========================  =======

The bias cell has been redrawn for current. A 2 um metal 4 band runs over its
metal 3 vcc band from strap to strap, with 15 via3 cuts at each strap and one
on every source of the mirror row, because the metal 3 band through the row is
only 0.5 um wide between the drain rails. The tail reference has a 0.77 um
collector rail with six via2 cuts to its column, and its resistor reaches the
ground strap, widened to 1.2 um of metal 2, through four via2 cuts at its head,
a 1 um metal 3 lead and six cuts at the strap. The mirror's cut line now lies
beside the row, where the metal 3 narrows to 0.5 um, and not 12 um further
out, so its margin before the redraw reads 0.45 rather than 0.91:

=========================  =======  ==============================  ======  =====
Path                       Current  Narrowest section now           Before  Now
=========================  =======  ==============================  ======  =====
bias mirror supply band    2.2 mA   0.5 um of metal 3, 2 um of      0.45    2.27
                                    metal 4
bias tail reference        0.65 mA  0.5 um of metal 3               0.62    1.54
bias divider feed          1.1 mA   0.5 um of metal 3, 2 um of      0.91    4.55
                                    metal 4
tail reference ground      0.65 mA  four via2 cuts                  0.62    2.46
=========================  =======  ==============================  ======  =====

The core-level supply and ground were then redrawn in layout/core.tcl. Each
edge rail has top metal 1 over its 3 um of metal 5, joined by top via 1 along
its whole length, and the gnd port has a pin on both layers. The driver's
ground taps are 5 um metal 4 plates with via3 and via4 arrays at their ends,
and their metal 4 follows the driver's ground spine up to the fixed tail
resistor's ground at 15 um. The vcc port and its track to the bias cell's
strap are 3 um of metal 4, and the track meets the driver's vcc band through
a via3 array along the band. The right band gets the same metal 4 and via3,
so that da_out_p and da_out_n stay loaded alike. The six core-level paths of
the supply and ground now hold:

==================  =======  =======================================  ======  ====
Path                Current  Narrowest section now                    Before  Now
==================  =======  =======================================  ======  ====
gnd_port            26.9 mA  3 um of metal 5 and 3 um of top metal 1  0.22    1.90
gnd_left_rail_low   15.5 mA  21 top via 1 cuts at the doubler strip   0.39    1.90
gnd_left_rail_high  13.2 mA  21 top via 1 cuts at the doubler strip   0.45    2.23
gnd_driver_taps     11.4 mA  5 um of metal 4 a side                   0.07    1.75
vcc_port            3.4 mA   3 um of metal 4                          0.47    1.76
vcc_driver          1.2 mA   1 um of metal 4                          0.33    1.67
==================  =======  =======================================  ======  ====

The bias cell's own supply and ground taps (vcc_bias and gnd_bias_taps) are
also drawn at the core level. Their single via3 cuts were replaced by via3
arrays from wider metal 4 onto the bias cell's metal 3 straps, and both now
hold (margins 1.36 and 1.39). The pending list carries each remaining miss as
a row current_density_PATH until the layout is redrawn. ``make density``
reports a listed miss as open and fails on a miss without a row, and on a row
whose path now holds. Note that a capacitance-only extraction also leaves out
the resistance of these paths.

In the driver, the pair collector bars are lengthened to take five via1 cuts
with 0.9 um risers above them, and the fixed tail resistor's ground side runs
on metal 2 and metal 3 into ground spines widened to 4 um, so drv_ce_p and
drv_ce_n hold with a margin of 1.27 and drv_tail_fixed_gnd with 1.93. With the
bias cell, core and driver redraws merged (commit 86e16ee), the chain at tt
reads pout_high 5.28 and pout_low -1.35 dBm (5.26 and -1.39 before) and the
stability bench at ff_cold K 1.64 and mu 1.156 (1.66 and 1.16 before), on the
extraction with ``signoff sim``. Eleven driver paths still miss in the
.ci/run of that commit. A redraw that also carried the output collectors on metal 3 to
metal 5 buses and the tail current on a metal 4 band and column met every
driver path, but it doubled the capacitance of da_out and of the tail node and
brought Rollett K at ff_cold down to 0.52. The collector, cascode and tail
paths therefore stay pending until a route with less capacitance on these
nodes is drawn.

The driver's DC routing has since been redrawn with the current on thick upper
metal and the extra metal kept away from the nodes that set K, and every
driver path now holds. Added-capacitor runs of the stability bench at ff_cold
show where K goes: about 0.05 per fF from the tail to ground, 0.06 per fF a
side between da_out and cas_da, 0.2 per fF between the tail and cas_da and 0.3
per fF a side between da_out and da_in. Capacitance from da_out to ground, to
vcc or to the other side costs K nothing and mu about 0.005 per fF.

Each side's collector current leaves the core's da_out strip, widened from
1.2 to 2.8 um of metal 3, through 36 via3, 36 via4 and 6 top via 1 cuts onto a
1.64 um top metal 1 lane over the units of its own half. The lanes stop 2 um
short of the bias strap on the axis, so the sides cross there on 1.5 um bands
of metal 5 and metal 4 (the two far units, 2.84 mA), east of the cb stub so
that each side crosses cb and the stub once; a 0.8 um metal 5 lane then
serves the outer unit of the far half. Each cascode collector bar is raised
to take four via1 cuts in two rows, 0.3 um from the emitter, and climbs on
0.8 um of metal 2 with six via2, via3 and via4 cuts, and on the near half two
top via 1 cuts onto the lane.
The two inner units' risers stand 0.7 um off their centres, away from cb and
its stub. The metal 1 and metal 2 output tracks are gone.

The tail column no longer runs beside vb. Each half's pair emitters meet on a
metal 3 plate over the gap between its inner units and over the second unit
(27 via2 cuts), and a 3 um metal 3 column drops from it between the second and
outer tail units to the top row, narrowing to 2 and 1 um after each row's tap.
The taps (six via1 and six via2 cuts) sit above the collector band, away from
the emitter bands, and the band is widened from the tap to the second unit
(1.6 um) and to the outer unit (0.8 um). The outer gaps of the pair band taper
to their share (1.5 and 0.76 um of metal 2). The fixed segment taps between
the middle and second units onto 2.15 um columns (1.1 um above the middle row),
and the fixed resistor's head metal 2 runs over the body for three rows of
via2 (15 cuts a side). The switched segment taps beyond nt and runs on 1 um
columns and a metal 2 jog into the switched resistor's head. nt and rng run
between the fixed and switched taps below the pair, and vb is 0.4 um wide
between its pins.

A tapered section carries less than the path it belongs to, so each has its
own path at its own share, as the doubler's cn band does: drv_cross_p and
drv_cross_n, drv_tail_band_2, drv_tail_band_1 and drv_tail_band_inner,
drv_tail_column_mid and drv_tail_column_low, drv_tail_tap, drv_tail_row_end,
drv_tail_fixed_upper and drv_tail_fixed_band, all with margins from 1.05 to
1.26. drv_tail_row_end is the one-unit stretch of a collector band, which the
earlier table did not list and which was 0.44 um of metal 1 for 0.76 mA.

===================  =======  ====================================  ======  ====
Path                 Current  Narrowest section now                 Before  Now
===================  =======  ====================================  ======  ====
drv_out              5.1 mA   2.8 um of metal 3                     0.47    1.10
drv_collectors       5.7 mA   6 top via 1 cuts                      0.09    1.47
drv_cascode          1.42 mA  4 via1 cuts, 0.8 um of metal 2 and    0.28    1.13
                              of metal 5
drv_tail             11.4 mA  3 um of metal 3 a side                0.14    1.05
drv_tail_band        5.7 mA   1.55 um of metal 2, 1.57 of metal 3   0.25    1.10
drv_tail_row         1.52 mA  1.6 um of metal 1                     0.29    1.05
drv_tail_fixed       8.3 mA   2.15 um of metal 3 a side             0.19    1.04
drv_tail_switched    3.1 mA   1 um of metal 3 a side                0.52    1.29
===================  =======  ====================================  ======  ====

The extraction's total capacitance of the driver's nodes, and the benches on
it with ``signoff sim`` (stability and stability_strap at ff_cold, the chain at
tt without samples, the band at ss_hot, the unit bench at ff_hot), before and
after the redraw:

=======================  ======  =====
Figure                   Before  After
=======================  ======  =====
da_out_p, fF             16.05   19.02
da_out_n, fF             15.98   18.88
tail, fF                 31.08   32.44
ce_p and ce_n, fF        13.82   14.48
cas_da, fF               11.93   11.83
da_in_p and da_in_n, fF  18.72   18.92
etf, fF                  23.11   27.53
ets, fF                  12.24   13.29
K at ff_cold             1.642   1.562
mu at ff_cold            1.156   1.135
strap K                  1.640   1.561
strap mu                 1.155   1.135
pout_high at tt, dBm     5.28    5.52
pout_low at tt, dBm      -1.35   -0.90
band_pout_min, dBm       0.62    0.85
flatness at ss_hot, dB   1.62    1.75
idbl_high at tt, mA      8.64    8.98
pdc_high at tt, mW       46.04   46.89
unit_peak at ff_hot, mA  3.115   3.178
=======================  ======  =====

K loses 0.08. The tail gains 1.4 fF to ground, mostly its wider columns under
the bypass capacitor's ground plate, which moving the column off vb only
partly pays for; da_out gains 0.2 fF a side to cas_da where the bands cross cb
and its stub, 1.1 fF to the other side and 0.5 fF to vcas_da where the lanes
end beside the bias strap. The doubler is driven harder after the redraw,
probably through the extra capacitance between the two sides of da_out: the
output, the band's lowest point and the doubler current rise, and unit_peak
and the doubler current rows, already listed as missed, read higher.

That K has since been won back, and more, without touching a DC path. The
bypass capacitor cbda moved 16.4 um down the axis, from over the tail rows to
over the tail resistors and the switch, so that its ground plate no longer
covers the tail columns. Its ground track now runs over the switch's ground
bar instead of the resistor heads, with the same 0.8 um of metal 4 and via3
cuts to the spines as before. The tail loses 2.7 fF to ground and etf 2.2 fF
in total, while the switch drain, rng and vb_da, which only move at low
frequency, gain 0.6 to 1.2 fF. The cb column and its stub are narrowed from 1
to 0.4 um of metal 3 up to the pin, which takes 0.12 and 0.10 fF from da_out_p
and da_out_n to cas_da. The paths of ``make density`` read as before. Running
cb on metal 2 under the bands coupled more, not less, and leaving out the stub
would give another 0.01 of K but leaves cas_da without its mirror image.

The figures come from the extraction and from ``signoff sim`` on it (stability
and stability_strap at the three cold corners, the chain at tt without
samples), after the redraw and now:

============================  =======  =====
Figure                        Redrawn  Now
============================  =======  =====
tail to ground, fF            16.19    13.47
tail, fF                      32.44    29.72
da_out_p to cas_da, fF        0.49     0.37
da_out_n to cas_da, fF        0.44     0.33
da_out_p, fF                  19.02    18.96
da_out_n, fF                  18.88    18.82
cas_da, fF                    11.83    11.11
etf, fF                       27.53    25.37
ets, fF                       13.29    12.95
K at ff_cold                  1.562    1.743
mu at ff_cold                 1.135    1.167
K at xfss_26_cold             1.128    1.282
mu at xfss_26_cold            1.035    1.072
K at xfss_24_cold             1.154    1.306
mu at xfss_24_cold            1.042    1.077
strap K at xfss_26_cold       1.127    1.281
strap mu at xfss_26_cold      1.035    1.072
pout_high at tt, dBm          5.52     5.48
pout_low at tt, dBm           -0.90    -0.99
idbl_high at tt, mA           8.98     8.91
pdc_high at tt, mW            46.89    46.73
============================  =======  =====

K and mu at ff_cold are now above their values before the redraw, and the
lowest K of the three cold corners rises by 0.15 at xfss_26_cold. The band at
ss_hot and the unit bench at ff_hot were not run again.

``make crossings`` on this layout (commit 882db1d, the layout of the .ci/run
of bcdcbea) held every row at all sixteen crossed corners except those
that are judged at tt alone and unit_peak. The lowest K and mu are 1.282 and
1.072 (xfss_26_cold), the band's lowest point is -0.13 dBm and pout_high
1.46 dBm (xsfs_24_hot), flatness reaches 2.15 dB (xsff_24_hot), the spur
-58.4 dBm (xfff_24_cold), vce_max 1.37 V, drive_vce 1.39 V and noref_vce
1.43 V. unit_peak reaches 3.52 mA at xfss_26_hot and misses at seven of the
sixteen crossings. The DC power reaches 58.2 mW and the doubler 12.0 mA at
the fast-HBT crossings, where no row judges them.
