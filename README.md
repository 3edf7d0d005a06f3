# lanvio LO doubler, 60 GHz, IHP SG13G2

Hard IP for the local oscillator of a wearable vital-sign radar. It doubles a
28.5 to 32 GHz synthesizer signal into a balanced 57 to 64 GHz carrier for the
mixers. An input balun feeds a differential cascode npn13G2 driver that runs in
limiting on a range-switched tail. A second transformer drives a cascoded
class-B push-push pair biased near cut-off, whose joined collectors carry the
second harmonic into a 60 GHz tank with a 30 GHz trap and an output balun. A
bias cell sets the tail from an external reference current. The range pin
selects the high range (chest distance) or the low range (wrist).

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
`signoff run signoff/lodoubler.toml`. Worst is the worst corner or mismatch
sample. The rejection rows are the worst of 20 fixed-seed mismatch samples at
tt and the worst of 28.5, 30 and 32 GHz in.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
RESULTS_TABLE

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
rejection in both ranges at 28.5, 30 and 32 GHz:

    make chain

Tests, the command that CI runs (pytest on the measurement code, then
`signoff run` on each configuration in signoff/):

    make test

`.ci/run` installs the Python packages and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file: driver, doubler, bias, core, coils, lodoubler (top level) |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | the configuration, the locked limits (copied unchanged) and the pending list |
| tests/ | pytest tests of the measurement code, with tests/cases |
| doc/ | architecture, design review and design notes |

## Run time

RUN_TIME
