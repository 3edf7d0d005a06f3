Design notes
============

Each entry is a failure met while designing the schematic, with its cause and
the fix. Figures come from schematic runs of the benches at the corner named,
or from transients of the same circuits made while tuning, which are not kept
as benches.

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
5 to 1.4 at ff_cold with the larger damping resistor. The strap rows stay open.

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
