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

The core is drawn by layout/core.tcl in Magic (about 104 by 200 um), with the
driver at the input edge (bottom), the bias cell in the middle and the doubler
at the output edge (top), mirror-symmetric about the vertical axis. Both pairs
are interleaved in a common-centroid order whose p and n wiring are mirror
images. `make layout` builds build/layout/core.gds and its extraction, which
every bench simulates; signoff/core.toml holds DRC, LVS and the core's own
Vce row. The picture is made from the GDS by `make layout-png`
(layout/png.py).

![layout of the core](doc/layout.png)

## Results

Every figure below is from the schematic (no layout is drawn yet), made by
`signoff run` in a `.ci/run` of commit f4589e3 in a fresh clone. Worst is
the worst of the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot)
or of the mismatch samples. The rejection rows are the worst of 20 fixed-seed
mismatch samples at tt and of 28.5, 30 and 32 GHz in. Rows named after the
locked limits are the specification's, the others are the project's own. The
strap rows repeat a bench with 25 pH on both cascode base straps, which no
extraction can give.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| pout_high | at least -4 dBm | 4.68 | 0.98 | ss_cold | met |
| pout_low | at least -12 dBm | -1.61 | -5.51 | ss_cold | met |
| rejection_high | at least 25 dBc | | 47.3 | tt, sample 15 | met |
| rejection_low | at least 25 dBc | | 47.8 | tt, sample 15 | met |
| rejection_high_stretch | at least 35 dBc | | 47.3 | tt, sample 15 | met (stretch) |
| rejection_low_stretch | at least 35 dBc | | 47.8 | tt, sample 15 | met (stretch) |
| flatness | at most 3 dB | 0.48 | 2.27 | ss_hot | met |
| band_pout_min | at least -4 dBm | 4.23 | -0.67 | ss_hot | met |
| pdc_high | at most 50 mW | 46.8 | 46.8 | tt | met |
| rollett_k | at least 1 | 3.39 | 2.89 | ff_cold | met |
| edwards_mu | at least 1 | 1.37 | 1.34 | ss_cold | met |
| model_error | at most 1 dB | | | | open, no model yet |
| vce_max (2.6 V) | at most 1.5 V | 1.30 | 1.36 | ff_hot | met |
| function_tt | at least -4 dBm | 4.67 | 4.67 | tt | met |
| function | at least -4 dBm | 4.67 | 0.93 | ss_cold | met |
| quiet | at most -60 dBm | -178 | -173 | ss_cold | met |
| drive_vce (2.6 V) | at most 1.5 V | 1.31 | 1.38 | ss_cold | met |
| noref_vce (2.6 V) | at most 1.5 V | 1.34 | 1.41 | ss_hot | met |
| range_open | at most 2 % | 0.14 | 0.16 | ff_cold | met |
| driver_current_high | at most 10 mA | 7.40 | 8.80 | ff_hot | met |
| driver_current_low | at most 8 mA | 5.35 | 6.43 | ff_hot | met |
| doubler_current_high | at most 6.5 mA | 8.94 | 8.94 | tt | open |
| doubler_current_low | at most 4 mA | 4.48 | 4.48 | tt | open |
| spur | at most -50 dBm | -73.1 | -56.2 | ff_hot | met |
| kick_decay | at least 20 dB | 49.8 | 48.4 | ss_hot | met |
| chain_drift, band_drift, powerup_drift | at most 0.1 dB | 0.009 | 0.025 | ff_cold | met |
| strap_spur | at most -50 dBm | -71.3 | -58.8 | ff_cold | met |
| strap_rollett_k | at least 1 | 3.39 | 2.88 | ff_cold | met |
| strap_edwards_mu | at least 1 | 1.36 | 1.34 | ss_cold | met |

signoff/crossed.toml holds the two crossings where the first schematic
failed, in the same run:

| Row | Limit | xfss_24_hot | xsff_24_hot | Status |
|---|---|---|---|---|
| crossed_pout_high | at least -4 dBm | 7.77 | 0.79 | met |
| crossed_pout_low | at least -12 dBm | 2.13 | -5.69 | met |
| crossed_driver_current_high | at most 10 mA | 7.90 | 8.01 | met |
| crossed_driver_current_low | at most 8 mA | 5.73 | 5.97 | met |
| crossed_spur | at most -50 dBm | -63.9 | -78.1 | met |
| crossed_drift | at most 0.1 dB | 0.007 | 0.012 | met |
| crossed_rollett_k, crossed_edwards_mu | at least 1 | 2.61, 1.27 | 4.65, 1.45 | met |
| crossed_strap_rollett_k, crossed_strap_edwards_mu | at least 1 | 2.60, 1.27 | 4.64, 1.45 | met |

Rows marked open stand in [signoff/pending](signoff/pending) with their reason,
together with every part that is not built yet (the model, the layout, the
planted faults and the datasheet) and the findings still open.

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
| tests/ | pytest tests of the measurement code, with tests/cases |
| doc/ | architecture, design review and design notes |

## Run time

A whole `.ci/run` of commit f4589e3 in a fresh clone with an empty HOME, on
an 8-core machine with at most four signoff jobs, took 18 min 25 s of wall
time and 65.8 CPU-minutes (65.1 user and 0.7 sys, measured with `time`;
pytest 13 s, the spec check of signoff/lodoubler.toml 1008 s of wall time).
The aim is 110 CPU-minutes on the schematic, so that the extracted core
still fits under 150. The figure depends on the machine: on this one the
chain at tt alone took 76 s of CPU (104 s with the benches of the earlier
commit 1596c79), where the machine of the earlier 139.2 CPU-minute run took
144 s with the earlier benches. Scaled by the ratio of those two times, the
same run would take about 91 CPU-minutes on the earlier machine, an estimate
that was not run. The chain's 25 runs (five corners and 20 mismatch samples) take about
half of the time, each bound by the 0.5 ps step that the spur search needs.
On a 2-core machine the run would take about 35 minutes, also an estimate.
