# REIF four-phase clock IP

REIF is a supply-regulated ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 8 to 12 and delivers four phases at 400 to 600 MHz, 90 degrees apart,
each into 150 fF, to clock the four sub-converters of a time-interleaved 8-bit ADC.
The oscillator is a two-stage pseudo-differential latch ring on four nets. It runs from
a rail that a five-transistor regulator holds at the filter node, and its band is set
by a segmented coarse code and a 5-bit MIM bank. The first closed loop in this release
is built from transistors in every analog block. The control logic, the loop model and
the drawn ring are not built yet (see section 5).

## 1. Block diagram

The analog blocks are leaf cells under `spice/`, and `spice/reif_core.spice` connects
them.

```
              +---------+   up/upb   +--------+  vctrl  +---------+
 ref --50R--> | reif_pfd|----------->| reif_cp|----+--->| reif_ldo|--- vreg ---+
              |         |   dn/dnb   |        |    |    +---------+            |
        +---->|         |----------->|        | +--+---+                  +----v----+
        |     +---------+            +---^----+ |reif_ |                  |reif_osc | a b c d
        |                                |      | lpf  |   +-----------+  | ring and|---+
        |                            ncp |      +------+   |reif_window|  | MIM bank|   |
        |     +---------+                |     vctrl ----->| hi, lo,   |  +---------+   |
        |     |reif_bias|----------------+                 | presets   |                |
        |     +---------+  nbias, pbias                    +-----------+                |
        |                                                                               |
        |     +---------+  tap0   +----------+ (a,c) (b,d) (c,a) (d,b)                  |
        +-----| reif_div|<--------| reif_buf |<-----------------------------------------+
     divout   +---------+         |  x 4     |---> out0 out1 out2 out3 (150 fF each)
                                  +----------+
```

## 2. Results

The loop figures below come from the schematic (no layout is drawn yet). They were
printed by the loop bench in the sign-off run of `.ci/run` on a clean clone, at the three
corners of `signoff/reif.limits.toml` (tt 1.8 V 27 C, ss 1.71 V 125 C, ff 1.89 V -40 C).
Each run measures its presets on the transistors as the calibration would, then runs the
whole transistor loop for 4 us at N = 12 (600 MHz) from those presets, with a 1 ns
reference phase step at 1 us. The figures are taken over the last 20 reference cycles.
The three corners ran at once, one thread each.

| Figure | tt | ss | ff | Limit | Unit |
|---|---|---|---|---|---|
| Phase error over the last 20 cycles (lock_error_ps) | 16.8 | 57.5 | 6.1 | 100 or less | ps |
| Mean phase error, feedback after reference | -5.0 | -55.3 | +1.0 |  | ps |
| Reference spur at 600 MHz (spur_dbc) | -79.9 | -65.8 | -83.7 | -32 or lower | dBc |
| Supply power, buffers and loads included (power_mw) | 5.88 | 4.65 | 6.07 | 18 or less, tt | mW |
| Output edges in 20 cycles | 240 | 240 | 240 | exactly 240 |  |
| Detector reset pulse (pfd_reset_ps) | 323 | 416 | 245 | 150 or more at ff, 1000 or less at ss | ps |
| Pump up current at the preset (icp_up_ua) | 6.92 | 4.73 | 8.67 |  | uA |
| Pump down current at the preset (icp_dn_ua) | 7.02 | 4.78 | 8.83 |  | uA |
| Kvco at the preset | 1842 | 1954 | 1611 |  | MHz/V |
| Preset coarse code | 3 | 3 | 0 |  |  |
| Preset bank code | 22 | 0 | 11 |  |  |
| Preset icp_sel | 6 | 5 | 6 |  |  |
| Preset vctrl | 0.900 | 0.853 | 0.943 |  | V |
| Preset runs, wall time | 3.7 | 3.4 | 3.9 |  | min |
| Whole-loop run, wall time | 10.8 | 9.1 | 12.2 | 20 or less | min |

The sign-off run ends `SIGNOFF OPEN`. lock_typical, lock, reference_spur and power are
met. Every other row waits for a bench, the model or the logic, as `signoff/pending`
says. The whole-loop runs took 10.8 min at tt, 9.1 min at ss and 12.2 min at ff, within
the 20 minutes that the loop bench is allowed a corner. Spur figures below about -60 dBc
are at the simulation's numerical floor (doc/failures.rst, section 5).

The lock transient at tt is plotted in `doc/plots/lock_tt.png`, made by
`bench/plot_lock.py` from the CI run's waveforms (`make plots` after `make loop`). Block
figures from the block testbenches are in `doc/datasheet.rst`.

## 3. Tools

The project needs ngspice (45 was used), the SKY130 kit (sky130A) under `PDK_ROOT`,
g++ with C++17, GNU make, Python 3, and the sign-off command `signoff`. `signoff` is the
project's sign-off: it judges every row of `signoff/reif.limits.toml` at the tt, ss and
ff corners through the benches that `signoff/reif.toml` defines. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, `signoff/pending`.

## 4. Commands

The main job, the whole loop at the typical corner with its figures printed:

    make loop

The tests, which CI runs (the measurement code's known-answer tests):

    make test

CI (`bash .ci/run`) builds everything, runs `make test`, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending`, and fails on any verdict other
than `SIGNOFF PASS` or `SIGNOFF OPEN`.

## 5. Status

Every row that is not met yet, and every part of the specification that is not built
yet, is listed in `signoff/pending` with its reason. Design failures met on the way,
with cause and fix, are in `doc/failures.rst`. The plan's review findings and what
covers each are in `doc/design_review.rst`.

## 6. Files

The repository holds the following.

| Path | Contents |
|---|---|
| `spice/` | the nine leaf cells and `reif_core.spice` |
| `bench/loop.py` | loop bench: preset runs, whole-loop transient, figures |
| `bench/blocks/` | block testbenches, run with `bench/blockrun DECK CORNER` |
| `bench/behavioural/` | behavioural stand-ins used to close the loop first, never part of the product |
| `bench/swap` | loop bench with chosen blocks as stand-ins |
| `bench/header` | kit models and corner settings for own runs outside sign-off |
| `bench/plot_lock.py` | lock transient plot |
| `src/measure/`, `src/tools/` | measurement code (edges, phase error, spur, power, presets) |
| `tests/` | known-answer tests of the measurement code |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | review table, failure notes, plots |
