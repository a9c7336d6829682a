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

The figures below come from the schematic (no layout is drawn yet) and name the run
that made them. Loop figures come from the loop bench, `signoff sim signoff/reif.toml
loop --corner CORNER`, which runs the whole transistor loop for 4 us from its presets
with a 1 ns reference phase step.

RESULTS_PLACEHOLDER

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
| `src/measure/`, `src/tools/` | measurement code (edges, phase error, spur, power, presets) |
| `tests/` | known-answer tests of the measurement code |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | review table, failure notes, plots |
