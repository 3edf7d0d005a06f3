# lanvio LO doubler, 60 GHz, IHP SG13G2

Hard IP for the local oscillator of a wearable vital-sign radar. It doubles a
28.5 to 32 GHz synthesizer signal into a balanced 57 to 64 GHz carrier for the
mixers. An input balun feeds a differential cascode npn13G2 driver that runs in
limiting on a range-switched tail. A second transformer drives a cascoded
class-B push-push pair biased near cut-off, whose joined collectors carry the
second harmonic into a 60 GHz tank with a 30 GHz trap and an output balun. A
bias cell turns the external reference current into a PTAT current over a
poly resistor and sets the driver tail and the doubler's base level from it.
The doubler's drive then moves about 9 % between the kit's resistor corners
and a few percent with the HBT's current gain. The range pin selects the high range (chest distance) or
the low range (wrist).

```
          T1               core (drawn)                T2              core (drawn)             tank, trap, T3
in_p  ---+-----+   +-----------------+            +-----+   +----------------------+   +-------------+
         |     |---| driver          |--da_out_p--|     |---| doubler pair         |   | 60 GHz tank |--- out_p
in_n  ---+-----+---| cascode pair    |--da_out_n--|     |---| common collector     |---| 30 GHz trap |
              |    | switched tail   |            +-----+   | cascode -> fd_out    |   | balun T3    |--- out_n
            vb_da  +-----------------+               |      +----------------------+   +-------------+
              +----------- bias cell: tail mirror, range switch, levels ---- vb_fd ----+
                                   ^ iref        ^ range
```

The drawn core holds the driver, the doubler and the bias cell. The coil
networks are lumped models with a Q of 12 and a coupling of 0.7, outside the
core. The design is described in [doc/architecture.rst](doc/architecture.rst).

## Layout

The core is drawn by layout/core.tcl in Magic (104 by 200 um), with the
driver at the input edge (bottom), the bias cell in the middle and the doubler
at the output edge (top), mirror-symmetric about the vertical axis. Both pairs
are interleaved in a common-centroid order whose p and n wiring are mirror
images. `make layout` builds build/layout/core.gds and its extraction, which
every bench simulates; signoff/core.toml holds DRC, LVS, the core's own
Vce row and the planted layout fault. `make density` holds the main DC paths
to the kit's current limits (layout/current_paths.txt). The picture is made
from the GDS by `make layout-png` (layout/png.py).

![layout of the core](doc/layout.png)

## Results

Every figure below is from the extracted core (capacitance only, MOS fingers
merged) inside the coil networks, made by `signoff run` in a `.ci/run` of
commit bcdcbea in a fresh clone; the tables were written from that run's
values by doc/results.py. Worst is the worst of the five locked corners (tt,
ss_cold, ss_hot, ff_cold, ff_hot) or of the 20 fixed-seed mismatch samples
at tt. The rejection rows are also the worst of 28.5, 30 and 32 GHz in. Rows
named after the locked limits are the specification's, the others are the
project's own. The strap rows repeat a bench with 25 pH on both cascode base
straps, put into the extracted netlist, because no extraction gives
inductance. The model rows compare the Python model (model/) with the model
bench's own chain run at the same corner. The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) has the main curves.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| pout_high | at least -4 dBm | 5.477 | 2.283 | ss_hot | met |
| pout_low | at least -12 dBm | -0.9892 | -3.716 | ss_hot | met |
| rejection_high | at least 25 dBc |  | 42.24 | tt sample 6 | met |
| rejection_low | at least 25 dBc |  | 41.71 | tt sample 6 | met |
| flatness | at most 3 dB | 0.6268 | 1.753 | ss_hot | met |
| pdc_high | at most 50 mW | 46.73 | 46.73 | tt | met |
| rollett_k | at least 1 | 2.364 | 1.743 | ff_cold | met |
| model_error | at most 1 dB | 0.3715 | 0.8329 | ss_hot | met |
| rejection_high_stretch | at least 35 dBc |  | 42.24 | tt sample 6 | met (stretch) |
| rejection_low_stretch | at least 35 dBc |  | 41.71 | tt sample 6 | met (stretch) |
| vce_max | at most 1.5 V | 1.297 | 1.362 | ff_hot vdd=2.6 | met |
| function_tt | at least -4 dBm | 5.447 | 5.447 | tt | met |
| function | at least -4 dBm | 5.447 | 2.204 | ss_hot | met |
| edwards_mu | at least 1 | 1.188 | 1.167 | ff_cold | met |
| quiet | at most -60 dBm | -181.1 | -173 | ff_cold | met |
| drive_vce | at most 1.5 V | 1.322 | 1.382 | ss_cold vdd=2.6 | met |
| noref_vce | at most 1.5 V | 1.344 | 1.411 | ss_hot vdd=2.6 | met |
| range_open | at most 2 % | 0.14 | 0.1661 | ff_cold | met |
| driver_current_high | at most 10 mA | 7.403 | 8.807 | ff_hot | met |
| driver_current_low | at most 8 mA | 5.35 | 6.426 | ff_hot | met |
| doubler_current_high | at most 6.5 mA | 8.914 | 8.914 | tt | missed |
| doubler_current_low | at most 4 mA | 4.637 | 4.637 | tt | missed |
| spur | at most -50 dBm | -73.58 | -60.7 | ff_hot | met |
| kick_decay | at least 20 dB | 49.83 | 48.37 | ss_hot | met |
| band_pout_min | at least -4 dBm | 4.877 | 0.8036 | ss_hot | met |
| chain_drift | at most 0.1 dB | 0.009511 | 0.01315 | ff_cold | met |
| band_drift | at most 0.1 dB | 0.000353 | 0.009569 | ss_hot | met |
| powerup_drift | at most 0.1 dB | 0.006883 | 0.008397 | ff_cold | met |
| strap_spur | at most -50 dBm | -69.9 | -62.84 | ff_cold | met |
| strap_rollett_k | at least 1 | 2.362 | 1.742 | ff_cold | met |
| strap_edwards_mu | at least 1 | 1.188 | 1.166 | ff_cold | met |
| model_pout_high | at least -4 dBm | 5.849 | 3.116 | ss_hot | met |
| model_pout_low | at least -12 dBm | -1.084 | -3.685 | ss_hot | met |
| pout_high_mismatch | at least -4 dBm |  | 2.938 | tt sample 7 | met |
| pout_low_mismatch | at least -12 dBm |  | -4.48 | tt sample 7 | met |
| pdc_high_mismatch | at most 50 mW |  | 56.94 | tt sample 13 | missed (stretch) |
| oneport_fd_out | at least 0 ohm | 5.803 | 5.794 | ss_hot | met |
| oneport_cas_fd | at least 0 ohm | 2236 | 2016 | ff_cold | met |
| unit_peak | at most 3 mA | 2.595 | 3.175 | ff_hot | missed |

signoff/crossed.toml holds the two crossings where the first schematic
failed, and signoff/core.toml the drawn core alone (DRC with no violation,
LVS matching 74 devices and 13 ports, the core's quiescent Vce and the
planted layout fault), in the same run:

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| crossed_pout_high | at least -4 dBm |  | 1.963 | xsff_24_hot | met |
| crossed_pout_low | at least -12 dBm |  | -4.111 | xsff_24_hot | met |
| crossed_driver_current_high | at most 10 mA |  | 8.008 | xsff_24_hot | met |
| crossed_driver_current_low | at most 8 mA |  | 5.971 | xsff_24_hot | met |
| crossed_spur | at most -50 dBm |  | -63.66 | xfss_24_hot | met |
| crossed_drift | at most 0.1 dB |  | 0.01246 | xsff_24_hot | met |
| crossed_rollett_k | at least 1 |  | 1.746 | xfss_24_hot | met |
| crossed_edwards_mu | at least 1 |  | 1.161 | xfss_24_hot | met |
| crossed_strap_rollett_k | at least 1 |  | 1.744 | xfss_24_hot | met |
| crossed_strap_edwards_mu | at least 1 |  | 1.161 | xfss_24_hot | met |
| core_vce | at most 1.5 V | 1.297 | 1.362 | ff_hot vdd=2.6 | met |

All three planted faults were caught in that run: a doubler cascode divider
resistor drawn at half width (vce_max), the tail reference resistor drawn as
rsil (model_pout_high) and an open nt join in the layout script (lvs).

Rows marked missed stand in [signoff/pending](signoff/pending) with their
reason. The doubler current rows are recorded as out of reach (doc/attempts).
unit_peak misses at ff_hot; its three recorded attempts (doc/attempts) show
that more pair units bring it under 3 mA, which needs the pair row redrawn.
`make density` checks the core's main DC paths against the kit's current
limits, and every path holds since the driver's DC routing was redrawn.

## Ports

| Port | Description |
|---|---|
| in_p, in_n | RF input, 28.5 to 32 GHz, 0 dBm from a 100 ohm differential source |
| out_p, out_n | RF output, 57 to 64 GHz, into a 100 ohm differential load |
| vcc | supply, 2.4 to 2.6 V |
| gnd | ground and substrate |
| iref | reference current, 100 uA from a source with 100 kohm beside it |
| range | CMOS level referred to vcc; high selects the high range, open or low the low range |

## Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs the benches at every
  corner and with mismatch and judges each figure against the locked limits.
  Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
  that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`.
- Magic 8.3 with the PDK's Magic set-up, and the KLayout Python module
  (`requirements.txt`), for the layout.
- Python 3 with numpy, scipy, scikit-rf and pytest (`requirements.txt`).

## Commands

Main job, the whole chain at the typical corner, printing output power and
rejection in both ranges at 28.5, 30 and 32 GHz (missed rows are printed as
missed, and the command fails only when the simulation could not run):

    make chain

Tests, the command that CI runs (the layout, the current-density check,
pytest on the measurement code and the model, then `signoff run` on each
configuration in signoff/):

    make test

The current-density check of the drawn core alone:

    make density

The datasheet's results table and curves, from a finished sign-off run:

    make datasheet

The blocks' shortest benches at the sixteen crossed corners (transistors
against resistors and MIM, either supply and temperature), outside CI, with
the table in build/crossings/spec/table.md:

    make crossings

The drawn core, its GDS with the marker layers that Magic leaves out, its
extraction and the extraction with MOS fingers merged (build/layout and
build/extracted); `make test`, `make chain` and `make crossings` build it
first:

    make layout

`.ci/run` installs the Python packages and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file: driver, doubler, bias, core, coils, lodoubler (top level) |
| layout/ | the Magic Tcl scripts of the core and its blocks, the GDS marker fix, the MOS finger merge and the picture generator |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | the configurations (lodoubler.toml at the locked corners, crossed.toml at the two crossings held in CI, core.toml for the drawn core), the locked limits (copied unchanged) and the pending list |
| crossings/ | the sixteen crossed corners for `make crossings` |
| model/ | the Python model, its block decks and the model bench |
| tests/ | pytest tests of the measurement code and the model, with tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, architecture, design review and design notes, and the generators of the datasheet's table and curves |

## Run time

A whole `.ci/run` of commit bcdcbea in a fresh clone beside the shared
folder (run under an earlier hash of the same tree, before a commit message
was reworded) (`git clone`, then `time env HOME=$(mktemp -d) CI=true bash .ci/run`),
on an 8-core machine with at most four signoff jobs and nothing else running,
took 71 min 53 s of wall time and 240.0 CPU-minutes (238.3 user and 1.7 sys),
and passed the lock. A fresh clone of 9aeb157, run the same way on the same
machine about 40 minutes later with only a one-minute pytest run beside it,
took 79 min 32 s and 265.8 CPU-minutes (263.8 user and 1.9 sys). That commit took 66 min 21 s and 221 CPU-minutes on
another 8-core machine and 42.7 minutes at its landing on a third, so machines
differ by about 1.5 times in speed. Runs are compared by CPU time on
one machine. The chain's 27 runs and the model bench with its planted fault
make up most of the time, and quiet, powerup, strap and band most of the
rest. The change since 9aeb157 takes about 10 % less CPU time on this
machine. CI aims at 30 minutes on 8 cores, which this run misses by a factor
of 2.4. On a 2-core machine of the slower kind the run would take about two
hours, as long as CI's cut, an estimate that was not run.
