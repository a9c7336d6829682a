# REIF four-phase clock IP

REIF is a supply-regulated ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 8 to 12 and delivers four phases at 400 to 600 MHz, 90 degrees apart,
each into 150 fF, to clock the four sub-converters of a time-interleaved 8-bit ADC.
The oscillator is a two-stage pseudo-differential latch ring on four nets. It runs from
a rail that a five-transistor regulator holds at the filter node, and its band is set
by a segmented coarse code and a 5-bit MIM bank. The control logic reif_ctrl calibrates
the band and the pump current after reset and tracks temperature with the bank, and an
event-driven C++ model with the Verilated logic judges the loop over N, temperature and
noise. The drawn ring and the logic's place-and-route flow are not built yet (see
section 5).

## 1. Block diagram

The analog blocks are leaf cells under `spice/`, `spice/reif_core.spice` connects them,
and the logic is `rtl/reif_ctrl.sv`.

```
              +---------+   up/upb   +--------+  vctrl  +---------+
 ref --50R--> | reif_pfd|----------->| reif_cp|----+--->| reif_ldo|--- vreg ---+
              |  rstb   |   dn/dnb   |   en   |    |    +---------+            |
        +---->|         |----------->|        | +--+---+                  +----v----+
        |     +----^----+            +---^----+ |reif_ |                  |reif_osc | a b c d
        |          |                     |      | lpf  |   +-----------+  | ring and|---+
        |          |                 ncp |      +------+   |reif_window|  | MIM bank|   |
        |     +---------+                |     vctrl ----->| hi, lo,   |  +----^----+   |
        |     |reif_bias|----------------+                 | presets   |       |        |
        |     +---------+  nbias, pbias                    +--+-----^--+       |        |
        |                                                     |hi,lo|pre       |coarse  |
        |       div_rstb, pump_en, icp_sel   +---------------v-----+--+  band  |        |
        |   +--------------------------------|      reif_ctrl         |--------+        |
        |   |          bias_en, ldo_en, n    |  sequencer, search,    |                 |
        |   |                                |  gain, tracking, lock, |<-- register bus |
        |   |                                |  registers             |--> lock,cal_fail|
        |   |                                +-----------^------------+                 |
        |   |                                   ref_clk, div_clk                        |
        |     +---------+  tap0   +----------+ (a,c) (b,d) (c,a) (d,b)                  |
        +-----| reif_div|<--------| reif_buf |<-----------------------------------------+
     divout   +---------+         |  x 4     |---> out0 out1 out2 out3 (150 fF each)
                                  +----------+
```

## 2. Results

Every row of `signoff/reif.limits.toml` is listed below with its figure at tt
(1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C) and its source. Schematic
figures come from the benches of `signoff/reif.toml` in a run of `.ci/run` on a clean
clone of commit 2b61eb7, except the loop bench at ff, which comes from a `signoff sim`
run of commit 946731a (the same cells, with an earlier block-run script and one logic
wait shorter) because
the CI run's ff loop had not finished when this was written. Model figures come from the
model bench of the same CI run, which makes its tables from block runs at the same
corner and then runs the C++ model with the Verilated logic. No
layout is drawn, so no figure comes from an extracted netlist. The datasheet
(`doc/datasheet.rst`, section 7) gives the same table with the jitter shared by source.

| Row | tt | ss | ff | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| range_low | 247.6 | 192.6 | 361.4 | 400 or less | MHz | schematic |
| range_high | 1062.9 | 850.6 | 1403.1 | 600 or more | MHz | schematic |
| band_overlap | 1660.6 | 1327.5 | 1977.1 | 33.34 or more | % | schematic |
| supply_step | 0.859 | 0.557 | 0.947 | 0.5 or less, missed | % | schematic |
| stage_phase | 89.09 | 89.15 | 89.11 | 80 to 100 | deg | schematic |
| stage_prediction | 1.02 | 0.96 | 0.99 | 10 or less | % | schematic |
| phase_spacing, ten samples | 8.18 | | | 6 or less, missed | ps | schematic |
| bandwidth, every N and both temperature ends | 2.42 to 3.97 | 2.11 to 4.42 | 2.53 to 4.07 | 2 to 5 | MHz | model |
| peaking | 0.67 | 0.62 | 0.85 | 1.5 or less | dB | model |
| jitter, estimate | 8.40 | 8.42 | 7.75 | 12 or less | ps | model |
| bank_lsb | 2.14 | 2.75 | 1.64 | 3 or less | % | model |
| ramp_slips, ramp_unlocks | 0, 0 | 0, 0 | 0, 0 | 0 | | model |
| bank_step_error | 1.11 | 1.90 | 1.06 | 3 or less | ns | model |
| lock_time, stretch | 41.2 | 42.0 | 41.2 | 20 or less | us | model |
| lock_typical, lock | 22.5 | 29.0 | 7.4 | 100 or less | ps | schematic |
| reference_spur | -68.5 | -70.7 | -61.8 | -32 or lower | dBc | schematic |
| power | 7.69 | | | 18 or less, tt | mW | schematic |
| model_agreement | 8.4 | 13.2 | 3.6 | 20 or less | % | model and schematic |
| logic_bench | 1 | | | 0, missed | checks | model and logic |
| logic_reset | 0 | | | 0 | outputs | logic |
| logic_setup_slack, logic_hold_slack, logic_route_violations | | | | | | not built |

The loop bench takes its presets from the logic's choice in the model's start-up run
at that corner, measures the detector's reset pulse, the pump currents and the pump's
charge per reference cycle at zero phase error at the preset, then runs the whole
transistor loop at N = 12 for 5.2 us from those presets, releasing the divider, the
detector and the pump together, with a 1 ns reference phase step at 1.8 us. The lock
figures are taken over the last 20 reference cycles, and the mean phase error of the
20 cycles before them shows how far the error has settled: -4.6 and -12.5 ps at tt,
-23.4 and -23.5 ps at ss, so at tt a tail of about 8 ps was still decaying at 5.2 us. The model then runs the same
presets and step, and model_error_pct is the largest difference of the two phase-error
traces after the step, as a share of the step.

The plots in `doc/plots` are the lock transient at tt (`lock_tt.png`), the tuning curves
of every band (`tuning.png`) and the phase noise by source at each corner
(`phase_noise_CORNER.png`). Each names the run that made it.

## 3. Tools

The project needs ngspice (45 was used), the SKY130 kit (sky130A) under `PDK_ROOT`,
g++ with C++17, GNU make, Python 3, Verilator 5, Icarus Verilog, and the sign-off
command `signoff`. `signoff` is the project's sign-off: it judges every row of
`signoff/reif.limits.toml` at the tt, ss and ff corners through the benches that
`signoff/reif.toml` defines, and runs the planted faults. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of open items, `signoff/pending`. The plots need matplotlib
(`make plots PLOT_PYTHON=...`).

## 4. Commands

The main job, the whole loop at the typical corner with its figures printed:

    make loop

The tests, which CI runs:

    make test

CI (`bash .ci/run`) builds everything, runs `make test`, runs `signoff run` on every
configuration in `signoff/`, prints `signoff/pending`, and fails on any verdict other
than `SIGNOFF PASS` or `SIGNOFF OPEN`. `make plots` draws the plots from the waveforms
and logs of such a run.

## 5. Status

Every row that is not met yet, and every part of the specification that is not built
yet, is listed in `signoff/pending` with its reason and best figure. Design failures met
on the way, with cause and fix, are in `doc/failures.rst`. The review findings and what
covers each are in `doc/design_review.rst`.

## 6. Files

The repository holds the following.

| Path | Contents |
|---|---|
| `spice/` | the nine leaf cells and `reif_core.spice` |
| `rtl/reif_ctrl.sv` | control logic |
| `model/` | event-driven C++ loop model, table reader, jitter estimate |
| `bench/pll.py` | model and loop benches: block runs, model, whole-loop run |
| `bench/tables.py`, `bench/jitter.py` | block runs that make the model's tables, noise and ISF runs |
| `bench/loop.py` | whole-loop transistor bench and model comparison |
| `bench/vco.py`, `bench/stage.py`, `bench/spacing.py` | ring, stage and phase-spacing benches |
| `bench/logic.sh`, `bench/logic/` | logic bench around the model, Icarus reset test |
| `bench/blocks/` | block testbenches, run with `bench/blockrun DECK CORNER` |
| `bench/behavioural/` | behavioural stand-ins used to close the loop first, never part of the product |
| `bench/plot_*.py` | lock, tuning and phase-noise plots |
| `src/measure/`, `src/tools/` | measurement code (edges, phase error, spur, power, model comparison) |
| `tests/` | known-answer tests, test cases, planted faults |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | datasheet, review table, failure notes, plots |
