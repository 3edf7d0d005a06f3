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

## Results

Every figure below is from the schematic (no layout is drawn yet), made by
`signoff run signoff/lodoubler.toml` in CI's run of `make test`. Worst is the
worst of the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) or of the
mismatch samples. The rejection rows are the worst of 20 fixed-seed mismatch
samples at tt and of 28.5, 30 and 32 GHz in. Rows named after the locked
limits are the specification's, the others are the project's own. The strap
rows repeat a bench with an estimated 25 pH on both cascode base straps,
which no extraction can give.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| pout_high | at least -4 dBm | 3.31 | -2.02 | ss_hot | met |
| pout_low | at least -12 dBm | -1.71 | -6.43 | ss_hot | met |
| rejection_high | at least 25 dBc | | 45.9 | tt, sample 15 | met |
| rejection_low | at least 25 dBc | | 45.4 | tt, sample 15 | met |
| rejection_high_stretch | at least 35 dBc | | 45.9 | tt, sample 15 | met (stretch) |
| rejection_low_stretch | at least 35 dBc | | 45.4 | tt, sample 15 | met (stretch) |
| flatness | at most 3 dB | 0.46 | 2.48 | ss_hot | met |
| pdc_high | at most 50 mW | 46.3 | 46.3 | tt | met |
| rollett_k | at least 1 | 1.60 | 1.19 | ff_cold | met |
| edwards_mu | at least 1 | 1.10 | 1.03 | ff_cold | met |
| model_error | at most 1 dB | | | | open, no model yet |
| vce_max (2.6 V) | at most 1.5 V | 1.30 | 1.37 | ff_hot | met |
| function_tt | at least -4 dBm | 3.39 | 3.39 | tt | met |
| function | at least -4 dBm | 3.39 | -1.99 | ss_hot | met |
| quiet | at most -60 dBm | -182 | -175 | ff_cold | met |
| drive_vce (2.6 V) | at most 1.5 V | 1.31 | 1.38 | ss_cold | met |
| noref_vce (2.6 V) | at most 1.5 V | 1.30 | 1.37 | ff_hot | met |
| range_open | at most 2 % | 0.02 | 0.03 | ss_cold | met |
| driver_current_high | at most 10 mA | 8.21 | 9.04 | ff_hot | met |
| driver_current_low | at most 8 mA | 6.31 | 6.98 | ff_hot | met |
| doubler_current_high | at most 6.5 mA | 8.36 | 8.36 | tt | open |
| doubler_current_low | at most 4 mA | 4.76 | 4.76 | tt | open |
| spur | at most -50 dBm | -72.1 | -65.8 | ff_cold | met |
| kick_decay | at least 20 dB | 70.6 | 44.6 | ff_cold | met |
| chain_drift, band_drift, powerup_drift | at most 0.1 dB | 0.013 | 0.023 | ff_cold | met |
| strap_spur | at most -50 dBm | -70.1 | -61.0 | ff_hot | met |
| strap_rollett_k | at least 1 | 1.29 | 0.67 | ff_cold | open |
| strap_edwards_mu | at least 1 | 1.05 | 0.93 | ff_cold | open |

Rows marked open stand in [signoff/pending](signoff/pending) with their reason,
together with every part that is not built yet (the model, the layout, the
planted faults and the datasheet).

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

`.ci/run` installs the Python packages and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file: driver, doubler, bias, core, coils, lodoubler (top level) |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | the configurations (lodoubler.toml at the locked corners, crossed.toml at the two crossings held in CI), the locked limits (copied unchanged) and the pending list |
| crossings/ | the sixteen crossed corners for `make crossings` |
| tests/ | pytest tests of the measurement code, with tests/cases |
| doc/ | architecture, design review and design notes |

## Run time

A whole `make test` in a fresh clone with an empty HOME, on an 8-core machine,
took 26 min 8 s of wall time and 189 CPU-minutes (pytest 25 s, the rest
`signoff run`, whose spec check took 1534 s). The longest single ngspice run
was the chain bench at ff_cold, 4 min 50 s of wall time with eight runs in
parallel. The aim is 30 minutes on 8 cores. On a 2-core machine the same CPU
time would take about 95 minutes, an estimate that was not run.
