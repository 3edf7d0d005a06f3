60 GHz LO doubler, IHP SG13G2
=============================

The doubler turns a 28.5 to 32 GHz synthesizer signal of 0 dBm into a balanced
57 to 64 GHz carrier for the mixers of a vital-sign radar. A transformer balun
(T1) feeds a differential cascode npn13G2 driver that runs in limiting on a
range-switched tail. A second transformer (T2) drives a cascoded class-B
push-push pair biased near cut-off. The pair's joined collectors carry the
second harmonic through one common-base cascode into a 60 GHz tank with a
30 GHz series trap, and T3 makes the output balanced. A current-mirror bias
cell, fed from an external reference current, sets the driver tail and the
doubler's base level. The range pin selects the high range (chest distance)
or the low range (wrist), which lowers the driver current and the output.

The drawn core (104 by 200 um) holds the driver, the doubler and the bias
cell. T1, T2, the tank, the trap and T3 are lumped coil models outside it,
with a Q of 12 and a coupling of 0.7. The blocks are described in the
architecture document, and the layout is shown below.

.. image:: layout.png
   :width: 320

Ports
-----

============  ============================================================
Port          Function
============  ============================================================
in_p, in_n    RF input, 0 dBm from a 100 ohm differential source
out_p, out_n  RF output into a 100 ohm differential load
vcc           supply, 2.4 to 2.6 V
gnd           ground and substrate
iref          reference current, 100 uA from a source with 100 kohm beside it
range         high selects the high range; an open pin selects the low range
============  ============================================================

The core's own ports (da_in, vb_da, da_out, fd_in, vb_fd, fd_out) join the
coil networks and are listed in the architecture document.

Operating conditions
--------------------

==================  ==========================================
Quantity            Range
==================  ==========================================
Supply              2.4 to 2.6 V
Temperature         -20 to 85 C
Input frequency     28.5 to 32 GHz, 0 dBm available
Source and load     100 ohm differential
Reference current   100 uA
==================  ==========================================

The locked corners are tt (2.5 V, 27 C), ss_cold and ss_hot (slow HBT,
resistors and capacitors, 2.4 V, -20 and 85 C) and ff_cold and ff_hot (fast,
2.6 V, -20 and 85 C). Mismatch comes from 20 fixed-seed samples at tt, drawing
on the kit's statistics for every device.

Results
-------

Every figure in this section is from the extracted core (capacitance only, MOS
fingers merged) inside the coil models, made by ``signoff run`` in the
``.ci/run`` of commit bcdcbea in a fresh clone. The table and the curves are
generated from that run by ``make datasheet`` (doc/results.py and
doc/plots.py). Rows named after the locked limits are the specification's, the
others are the project's own. Worst is the worst of the five corners, or of
the 20 mismatch samples for a row with samples. The model rows compare the
model with the transistors of the model bench's own chain run at the same
corner.

.. include:: results.rst

The doubler current rows are missed at tt and recorded as out of reach with
three attempts (doc/attempts). unit_peak is missed at ff_hot and stays on the
pending list with three recorded attempts, the last of which shows that more
pair units bring it under 3 mA once the pair row is redrawn. pdc_high_mismatch is a stretch row: the spread of the DC power
under mismatch comes from the single reference and Widlar devices of the bias
cell.

.. image:: pout_frequency.png

.. image:: stability.png

Model
-----

The model (model/) predicts the output power against frequency and range,
the fundamental rejection under mismatch and the added phase noise. Its
parameters come from block runs of the extracted core at the same corner,
made by the model bench every time it runs.

Output power
  A held run drives the core through T1 and T2 at 30 GHz with fd_out held at
  AC ground through 100 pF. It gives the interstage drive Vd, the
  cascode's short-circuit 2f current I0, and the current into fd_out under a
  60 GHz test voltage at 0.3, 0.8, 1.2 and 1.6 V, each as a cosine and a
  sine. These give the conversion admittances A and B of
  I = I0 + A V + B conj(V) at each test amplitude. The free fd_out swing solves
  I = 0 with A and B taken at its own amplitude, and the output power is
  \|T V\|^2 / (2 x 100 ohm) with T the output network's transfer from fd_out
  to the load (AC run of the networks alone). Away from 30 GHz, Vd follows the
  interstage transimpedance, I0 follows Vd to the power n measured between
  the two ranges, and A takes the output network's own admittance at the new
  frequency.

Rejection
  Each npn13G2 instance draws one area factor (sigma 10 %). A pair side of
  area (1 + d) carries (1 + d) times the current, so the common node keeps
  d times the side's fundamental, which the held run measures with a 0 V probe
  in each side's collectors. A driver side of area (1 + d) acts as a base
  offset of Vt ln(1 + d), whose effect the held run measures with a 5 mV
  offset. 20000 draws of the eight pair units and four driver units a side
  give the distribution. The rejection of a draw is the worst of 28.5, 30 and
  32 GHz in, and the median worst of 20 draws lies at the 3.4 % point of the
  distribution.

Added phase noise
  The output phase noise is the input's plus 6.02 dB, with an additive floor
  S_v / A^2 from the driver's .noise at the interstage (S_v the one-sided
  differential noise density near 30 GHz, A the peak drive from the held run)
  carried through the doubling. This floor is an estimate from .noise at the
  quiescent point: the driver limits under drive, and flicker noise converted
  up to the carrier is not modelled. Before the floor is used, the model
  checks that the kit's rppd, rsil and rhigh resistors make 4kT Re(Z) of noise
  within 1 %.

The model bench's figures at the five corners are below, from the same run.
The transistor columns are the model bench's own chain run. The model's
rejection is its mean and its median worst of 20 draws, worst of the three
inputs. The chain's 20 mismatch samples at tt gave a mean of 54.4 and
53.9 dBc and a worst of 42.2 and 41.7 dBc in the high and low range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model high (dBm)
     - Transistors high (dBm)
     - Model low (dBm)
     - Transistors low (dBm)
     - Error (dB)
     - Model rejection high, mean / worst of 20 (dBc)
     - Floor high (dBc/Hz, estimate)
   * - tt
     - 5.85
     - 5.48
     - -1.08
     - -1.02
     - 0.37
     - 56.0 / 44.6
     - -154.9
   * - ss_cold
     - 3.38
     - 2.82
     - -3.55
     - -3.55
     - 0.56
     - 56.5 / 45.0
     - -154.9
   * - ss_hot
     - 3.12
     - 2.28
     - -3.69
     - -3.71
     - 0.83
     - 51.3 / 39.8
     - -155.1
   * - ff_cold
     - 6.86
     - 7.07
     - 1.64
     - 1.90
     - 0.25
     - 50.9 / 39.6
     - -154.2
   * - ff_hot
     - 6.78
     - 6.99
     - 2.20
     - 2.26
     - 0.22
     - 48.3 / 37.1
     - -154.9

Across the band the model follows the transistors' slope but reads up to
1.4 dB high at 64 GHz out (ss_hot), because its conversion admittance is taken
at 30 GHz in only. The model_error row judges 60 GHz.

.. image:: rejection.png

.. image:: phase_noise.png

Safe operating area
-------------------

The card of the npn13G2 gives 1.6 V for Vce and Vbe and 5.1 V for Vcb as its
limits, and models avalanche in the collector-base junction. The table gives
the largest instantaneous values of each HBT group under 0 dBm drive at
2.6 V and 85 C (drive bench at ff_hot, both ranges), beside the DC rows.

.. list-table::
   :header-rows: 1

   * - Group
     - Peak Vce (V)
     - Peak Vcb (V)
     - Averaged Vce under drive (V)
     - Quiescent Vce (V)
     - Inside the card's limits
   * - driver pair
     - 0.90
     - 0.21
     - 0.66
     - 0.71
     - yes
   * - driver cascode
     - 1.48
     - 0.76
     - 1.09
     - 1.12
     - yes
   * - driver tail (fixed, switched)
     - 0.62, 0.57
     - -0.18
     - 0.54, 0.48
     - 0.46, 0.42
     - yes
   * - doubler pair
     - 1.46
     - 1.09
     - 1.26
     - 1.36
     - yes
   * - doubler cascode
     - 2.33
     - 1.69
     - 1.24
     - 1.23
     - Vce above 1.6 V for part of each cycle, Vcb inside 5.1 V
   * - bias cell devices
     - 0.79 or less
     - 0.03 or less
     - 0.79 or less
     - 0.79 or less
     - yes

The peaks and the averaged Vce are from the drive bench and the quiescent Vce
from the dcop bench, both at ff_hot with a 2.6 V supply in the .ci/run of
commit bcdcbea. The
pair's and the cascode's n side and the second cascode mirror the groups
shown. The quiescent Vce is held by the vce_max row and the averaged Vce by
the drive_vce row at every corner.

The doubler cascode's collector swings about 1 V at 60 GHz, so its Vce peaks
above 1.6 V for a few picoseconds of each cycle. Its base is held at AC ground
by the bypass next to the device, so the collector-base junction, at 1.69 V
against 5.1 V, and not the open-base Vce rating bounds it. Its cycle-averaged
Vce is 1.24 V. The other groups stay inside every rating.

Limits of the models
--------------------

- The coil models have no winding capacitance, so they show no balun
  imbalance. Every rejection figure, of the transistors and of the model,
  comes from device mismatch alone.
- The extraction gives capacitance only. The cascode base straps get 25 pH in
  the strap benches. The shared emitter return is estimated at 0.033 ohm and
  8 pH, which lowers the band's lowest point at ss_hot by about 2 dB in a
  one-off band run on the extraction of commit ec1503f (design notes).
- The model's rejection takes only HBT area mismatch of the pair and the
  driver. Resistor, capacitor and MOS mismatch, and the cascodes' own area,
  are left out.
- The model's frequency dependence takes A and B from 30 GHz and moves only
  the output network's part, and the cascode's current gain is held at its
  60 GHz value.
- The phase noise floor is an estimate from .noise at the quiescent point.
- The transient benches integrate with gear at a 0.5 ps step. At ff_cold this
  reads the low range's output power about 1 dB and the doubler's current
  about 8 % under their converged values (one-off chain runs on the extraction
  of commit bc9604e, design notes), so the fast corners'
  figures are on the safe side for the power rows and not for the current
  rows.
- The npn13G2 card states its model valid to 3 mA of collector current per
  unit and 0.96 V of Vbe. Under drive the doubler's units peak at 2.53 mA at
  tt and 3.11 mA at ff_hot (unit bench in the same run, on the extraction),
  and their Vbe peaks at 0.97 to 0.99 V (one-off runs at a 0.4 ps step at
  tt and ff_cold on the extraction of commit c503498), so at the fast
  corners the peaks of each cycle lie just outside the card's stated range.
