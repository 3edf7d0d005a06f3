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
every bench simulates; signoff/core.toml holds DRC, LVS and the core's own
Vce row. The picture is made from the GDS by `make layout-png`
(layout/png.py).

![layout of the core](doc/layout.png)

## Results

Every figure below is from the extracted core (capacitance only, MOS fingers
merged) inside the coil networks, made by `signoff run` in a `.ci/run` of
commit ec1503f in a fresh clone. Worst is the worst of the five locked
corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) or of the mismatch samples.
The rejection rows are the worst of 20 fixed-seed mismatch samples at tt and
of 28.5, 30 and 32 GHz in. Rows named after the locked limits are the
specification's, the others are the project's own. The strap rows repeat a
bench with 25 pH on both cascode base straps, put into the extracted netlist,
because no extraction gives inductance.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| pout_high | at least -4 dBm | 5.26 | 1.98 | ss_hot | met |
| pout_low | at least -12 dBm | -1.39 | -4.22 | ss_hot | met |
| rejection_high | at least 25 dBc | | 42.6 | tt, sample 6 | met |
| rejection_low | at least 25 dBc | | 41.9 | tt, sample 6 | met |
| rejection_high_stretch | at least 35 dBc | | 42.6 | tt, sample 6 | met (stretch) |
| rejection_low_stretch | at least 35 dBc | | 41.9 | tt, sample 6 | met (stretch) |
| flatness | at most 3 dB | 0.63 | 1.62 | ss_hot | met |
| band_pout_min | at least -4 dBm | 4.66 | 0.59 | ss_hot | met |
| pdc_high | at most 50 mW | 45.9 | 45.9 | tt | met |
| rollett_k | at least 1 | 2.28 | 1.66 | ff_cold | met |
| edwards_mu | at least 1 | 1.22 | 1.16 | ff_cold | met |
| model_error | at most 1 dB | 0.27 | 0.75 | ss_hot | met in the model bench alone (`signoff sim`, commit 9358b13), not yet in a full run |
| vce_max (2.6 V) | at most 1.5 V | 1.30 | 1.36 | ff_hot | met |
| function_tt | at least -4 dBm | 5.23 | 5.23 | tt | met |
| function | at least -4 dBm | 5.23 | 1.90 | ss_hot | met |
| quiet | at most -60 dBm | -181 | -173 | ff_cold | met |
| drive_vce (2.6 V) | at most 1.5 V | 1.32 | 1.38 | ss_cold | met |
| noref_vce (2.6 V) | at most 1.5 V | 1.34 | 1.41 | ss_hot | met |
| range_open | at most 2 % | 0.14 | 0.17 | ff_cold | met |
| driver_current_high | at most 10 mA | 7.40 | 8.81 | ff_hot | met |
| driver_current_low | at most 8 mA | 5.35 | 6.43 | ff_hot | met |
| doubler_current_high | at most 6.5 mA | 8.60 | 8.60 | tt | open, out of reach |
| doubler_current_low | at most 4 mA | 4.43 | 4.43 | tt | open, out of reach |
| spur | at most -50 dBm | -73.9 | -59.0 | ff_hot | met |
| kick_decay | at least 20 dB | 49.8 | 48.4 | ss_hot | met |
| chain_drift, band_drift, powerup_drift | at most 0.1 dB | 0.009 | 0.017 | ff_hot | met |
| strap_spur | at most -50 dBm | -72.7 | -59.1 | ff_cold | met |
| strap_rollett_k | at least 1 | 2.28 | 1.66 | ff_cold | met |
| strap_edwards_mu | at least 1 | 1.22 | 1.16 | ff_cold | met |

signoff/crossed.toml holds the two crossings where the first schematic
failed, and signoff/core.toml the drawn core alone (DRC with no violation,
LVS matching 74 devices and 13 ports, and the core's quiescent Vce), in the
same run:

| Row | Limit | xfss_24_hot | xsff_24_hot | Status |
|---|---|---|---|---|
| crossed_pout_high | at least -4 dBm | 6.79 | 1.70 | met |
| crossed_pout_low | at least -12 dBm | 1.33 | -4.52 | met |
| crossed_driver_current_high | at most 10 mA | 7.90 | 8.01 | met |
| crossed_driver_current_low | at most 8 mA | 5.73 | 5.97 | met |
| crossed_spur | at most -50 dBm | -58.2 | -77.1 | met |
| crossed_drift | at most 0.1 dB | 0.013 | 0.012 | met |
| crossed_rollett_k, crossed_edwards_mu | at least 1 | 1.69, 1.16 | 3.77, 1.26 | met |
| crossed_strap_rollett_k, crossed_strap_edwards_mu | at least 1 | 1.68, 1.16 | 3.77, 1.26 | met |
| core_vce (2.6 V, core.toml) | at most 1.5 V | | 1.36 at ff_hot | met |

Rows marked open stand in [signoff/pending](signoff/pending) with their reason,
together with every part that is not built yet (the model, the planted faults
and the datasheet) and the findings still open.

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

Tests, the command that CI runs (pytest on the measurement code, then
`signoff run` on each configuration in signoff/):

    make test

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

A whole `.ci/run` of commit ec1503f in a fresh clone with an empty HOME, on
an 8-core machine with at most four signoff jobs, took 27 min 27 s of wall
time and 97.8 CPU-minutes (97.1 user and 0.7 sys, measured with `time`;
pytest 14 s, the spec check of signoff/lodoubler.toml 1464 s of wall time).
The limit is 150 CPU-minutes. The extracted core costs more than the
schematic (65.8 CPU-minutes for the schematic at commit f4589e3 on the same
machine), mostly in its extra HBT units and wiring capacitance; merging the
extraction's MOS fingers cut a chain run by about a quarter. The chain's 25
runs (five corners and 20 mismatch samples) take about half of the time, each
bound by the 0.5 ps step that the spur search needs. On a 2-core machine the
run would take about 50 minutes, an estimate that was not run.

The model bench and the tail_ratio fault came later and have not been timed
in a whole `.ci/run`. The model bench alone took 15.0 CPU-minutes at the five
corners (`signoff sim` with five jobs at commit 9358b13), and the fault runs
the same bench again on its patched copy, so the whole run is expected near
130 CPU-minutes, which is not yet measured.
