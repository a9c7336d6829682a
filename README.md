# REIF four-phase clock IP

REIF is a supply-regulated ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 8 to 12 and delivers four phases at 400 to 600 MHz, 90 degrees apart,
each into 150 fF, to clock the four sub-converters of a time-interleaved 8-bit ADC.
The oscillator is a two-stage pseudo-differential latch ring on four nets. It runs from
a rail that a five-transistor regulator holds at the filter node, and its band is set
by a segmented coarse code and a 5-bit MIM bank. The control logic reif_ctrl calibrates
the band and the pump current after reset and tracks temperature with the bank, and an
event-driven C++ model with the Verilated logic judges the loop over N, temperature and
noise. The ring is drawn in Magic (`layout/reif_osc.tcl`), and every loop bench
simulates its extracted netlist. The logic goes through the kit's stock OpenROAD flow
(`flow/run.sh`) on sky130_fd_sc_hd.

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

| Row | tt | ss | ff | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| range_low, -40 / 125 C | 195.5 / 241.3 | 113.5 / 171.4 | 308.4 / 344.1 | 400 or less | MHz | extracted |
| range_high, -40 / 125 C | 941.7 / 903.0 | 684.9 / 752.0 | 1222.2 / 1084.8 | 600 or more | MHz | extracted |
| band_overlap, -40 / 125 C | 1986.6 / 1443.4 | 2029.1 / 1404.9 | 1863.4 / 1436.0 | 33.34 or more | % | extracted |
| supply_step, -40 / 125 C | 0.755 / 0.430 | 0.965 / 0.533 | 0.530 / 0.119 | 0.5 or less, missed | % | extracted |
| ring_start (project row), -40 / 125 C | 0 / 0 | 0 / 0 | 0 / 0 | 0 | cases | extracted |
| stage_phase | 88.60 | 88.87 | 88.46 | 80 to 100 | deg | extracted |
| stage_prediction | 1.58 | 1.28 | 1.74 | 10 or less | % | extracted |
| phase_spacing, ten samples, four spacings | 9.95 | | | 6 or less, missed | ps | extracted |
| bandwidth, every N and both temperature ends | 2.51 to 3.79 | 2.43 to 4.26 | 2.46 to 4.05 | 2 to 5 | MHz | model |
| peaking | 0.64 | 0.56 | 0.87 | 1.5 or less | dB | model |
| jitter, estimate | 8.48 | 8.03 | 8.52 | 12 or less | ps | model |
| bank_lsb, every code | 2.22 | 2.40 | 2.01 | 3 or less | % | model |
| ramp_slips, ramp_unlocks | 0, 0 | 0, 0 | 0, 0 | 0 | | model |
| bank_step_error | 1.59 | 1.52 | 1.54 | 3 or less | ns | model |
| lock_time, stretch, worst N | 16.58 | 16.22 | 16.52 | 20 or less | us | model |
| lock_typical, lock | 9.09 | 17.83 | 3.52 | 100 or less | ps | settling run from reset |
| reference_spur | -66.6 | -70.3 | -62.8 | -32 or lower | dBc | extracted, from 8 transistor cycles that had not settled |
| power | 7.98 | | | 18 or less, tt | mW | extracted, transistor cycles |
| model_agreement, worse of pull-in and step | 17.5 | 16.1 | 10.8 | 20 or less | % | model against the settling run |
| logic_bench | 0 | | | 0 | checks | model and logic |
| logic_reset | 0 | | | 0 | outputs | logic |
| logic_setup_slack | 1.137 | | | 0 or more | ns | flow |
| logic_hold_slack | 0.104 | | | 0 or more | ns | flow |
| logic_route_violations | 0 | | | 0 | violations | flow |

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The four
oscillator rows and the project's ring_start row are judged at -40 C and at 125 C at
every process corner, because near threshold the regulated ring is slower cold than
hot. The window's taps come from a bandgap reference and hold 0.981 to 0.988 V at vhi
over process, so the fastest code the band search can choose reaches 652.3 MHz at vhi
at ss, -40 C (search_margin_pct 8.71) and the slowest code 344.1 MHz at vlo at ff,
125 C (bottom_margin_pct 13.97). The oscillator figures at all six points come from a
run of `.ci/run` on a clean clone of commit 00e0a35, which ended SIGNOFF OPEN for
`signoff/reif.toml` (supply_step, phase_spacing and logic_bench open, as
signoff/pending lists them) and SIGNOFF PASS for `signoff/reif_osc.toml` in 86 minutes,
11 of them for the build and tests. Its vco bench took 757 to 1039 s a point; it holds
the ring nets through a switch in place of .ic and leaves the window out of the ring's
decks (doc/failures.rst section 1). The phase_spacing figure is that run's too (9.949
ps); the model figures come from the stopped CI run of ba05526.

"Extracted" means the drawn reif_osc as extracted (capacitance only) with the other
cells as schematics. The model, loop, logic, stage and flow rows come from a run of
`.ci/run` on a clean clone of commit 62e9f8d, which ended SIGNOFF OPEN for
`signoff/reif.toml` (supply_step and phase_spacing open) and SIGNOFF PASS for
`signoff/reif_osc.toml` in 91 minutes. Its oscillator and spacing
figures equal those of 00e0a35 above, except supply_step at ff 125 C (0.093%). The
model bench makes its tables from block runs on the extracted ring at the same corner,
with a sweep of every bank code at both trip levels, and then runs the C++ model with
the Verilated logic. The drawn ring's own row, ring_quadrature of
`signoff/reif_osc.toml`, is 0.486, 0.948 and 0.578 ps at tt, ss and ff against 6 ps in
the CI run of 00e0a35. The datasheet (`doc/datasheet.rst`, sections 5.1 and 7) compares
the schematic and the extracted ring and shares the jitter by source.

The loop bench (`bench/pll.py loop`) runs the specification's two-run split
(`bench/split.py`) at tt, ss and ff. Its settling run starts from reset: reif_ctrl runs
in ngspice's d_cosim (Verilator) in auto mode with the product's waits, and drives
bias_en, ldo_en, pre, the codes, pump_en and div_rstb into the transistor bias,
regulator, window, detector and pump. No node starts at a lock point. The run goes
through the coarse choice, the bank search, the two gain counts, the release from the
tap that the logic chooses, the pull-in and lock asserted. A 1 ns reference phase step
then comes 2.56 us after the model's lock time, and the run stops 4.86 us later. One
stand-in takes the place of the ring, the buffers and the divider. Its state is the
divided phase, with the ring's frequency and current from the corner's band table, so
the simulator steps at the reference's pace. Ten reference cycles on transistors alone,
the extracted ring included, then start from the settling run's end state and show 12
output edges a cycle and the pump's correction of the right sign for a reference 100 ps
late and early. Spur and power come from the last 8 cycles of the run on time. Those
cycles have not settled, so the spur figures can understate the spur of a settled loop.

The model is compared with the settling run twice, from the codes, vctrl and C1 plate
that the run had at the release. Over the pull-in, vctrl 1 ns before each reference edge
is compared from the release to lock, as a share of the frequency step (the filter's
charge level at the release less vctrl at lock). After the phase step, the phase
errors are compared as a share of the step. model_error_pct is the worse of the two.
The bench fails unless lock asserts before the step and holds, cal_fail stays low and
the logic ends released at N = 12. The whole loop on transistors from the product's
release would take over 30 minutes a corner (24.6 to 42.8 minutes for 7 us from the
lock point in earlier runs), so it is not in CI. `make loop` runs it at tt in manual
mode from vmid.

The table gives the loop bench's figures from the same CI run. Every release was from
vmid. The reference_spur figures are from 8 transistor cycles that had not settled. The
time is the bench's own, from its start with the other benches of the run on the
machine.

| Corner | release | lock asserted | lock_error | reference_spur | power | model_agreement, pull-in / step | time |
|---|---|---|---|---|---|---|---|
| tt | 13.53 us | 16.15 us | 9.09 ps | -66.6 dBc | 7.98 mW | 17.5 / 4.1 % | 34 min |
| ss | 13.55 us | 16.17 us | 17.83 ps | -70.3 dBc | 7.37 mW | 16.1 / 7.9 % | 34 min |
| ff | 13.53 us | 16.15 us | 3.52 ps | -62.8 dBc | 9.60 mW | 10.8 / 3.4 % | 39 min |

The plots in `doc/plots` are the lock transient at tt (`lock_tt.png`), the tuning curves
of every band (`tuning.png`) and the phase noise by source at each corner
(`phase_noise_CORNER.png`), from the CI run of commit 75fe3a0 on the extracted ring, and
the drawn ring (`reif_osc_layout.png`). Each names the run or the layout that made it.

## 3. Tools

The project needs ngspice (45 was used), the SKY130 kit (sky130A) under `PDK_ROOT`,
g++ with C++17, GNU make, Python 3, Verilator 5, Icarus Verilog, Magic (8.3 was used,
with the kit's sky130A.magicrc) for `make layout`, and the sign-off command `signoff`,
which also extracts the drawn ring (`make extract`). The flow bench needs OpenROAD,
Yosys with read_slang built in and OpenROAD-flow-scripts under `FLOW_HOME`; the flow's
own `make lvs` fails as installed and is not run. `signoff` is the project's sign-off: it judges every row of
`signoff/reif.limits.toml` at the tt, ss and ff corners through the benches that
`signoff/reif.toml` defines, and runs the planted faults. `signoff/reif_osc.toml`
signs off the drawn ring alone: DRC, LVS, extraction and ring_quadrature. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list of open items, `signoff/pending`. The plots need matplotlib
(`make plots PLOT_PYTHON=... PLOT_RUN="..."`, the run named in each title), and the layout plot the klayout Python module
(`make layout-plot PYTHON_EXE=...`).

## 4. Commands

The main job, the whole transistor loop at the typical corner on the extracted ring,
with its figures printed (it draws and extracts the ring first):

    make loop

The tests, which CI runs:

    make test

CI (`bash .ci/run`) builds everything, draws and extracts the ring, runs `make test`,
runs `signoff run` on every configuration in `signoff/` at once, prints `signoff/pending`, and fails on any verdict other
than `SIGNOFF PASS` or `SIGNOFF OPEN`. A run of `.ci/run` on a clean clone of 7ec060a
(empty HOME, CI=true) ended with reif at SIGNOFF OPEN and reif_osc at SIGNOFF PASS in
74 minutes: 10 for the build and tests, 37 for the benches with up to eight at once, and
35 for the three fault reruns one after another. The filter-resistor and band-4 faults are now judged by the two short checks in the
file table, and `signoff run signoff/reif.toml --only faults` took 1 min 39 s for all
three faults (commit 53bd4e7). The specification aims at 30 minutes
(open item `ci-time`). `make plots` draws the plots from the waveforms
and logs of such a run. `make crossings` runs every block's shortest testbench at the
corner crossings, outside CI (`doc/crossings.rst`).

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
| `layout/` | Magic script of the drawn ring, finger merge of its extraction |
| `rtl/reif_ctrl.sv` | control logic |
| `rtl/sim/` | simulation wrapper of reif_ctrl for ngspice's d_cosim, in two builds (`make cosim`) |
| `flow/` | stock OpenROAD flow on reif_ctrl: script, settings, constraints |
| `model/` | event-driven C++ loop model, table reader, jitter estimate |
| `bench/pll.py` | model and loop benches: block runs, model, and the split at tt, ss and ff (`REIF_LOOP_RUN=whole` or `split` overrides) |
| `bench/tables.py`, `bench/jitter.py` | block runs that make the model's tables, noise and ISF runs |
| `bench/loop.py` | whole-loop transistor bench with reif_ctrl in d_cosim, and model comparison |
| `bench/vco.py`, `bench/stage.py`, `bench/spacing.py` | ring, stage and phase-spacing benches |
| `bench/ring.py` | quadrature of the drawn ring alone (`signoff/reif_osc.toml`) |
| `bench/logic.sh`, `bench/logic/` | logic bench around the model, Icarus reset test |
| `bench/flow.py` | flow bench: slack at both corners and route violations from the flow's reports |
| `bench/cosim/` | reif_ctrl in d_cosim on ideal clocks, manual mode to lock |
| `bench/split.py` | two-run split of the whole loop: settling run from reset with a stand-in for ring, buffers and divider at the divided phase, then ten transistor cycles |
| `bench/blocks/` | block testbenches, run with `bench/blockrun DECK CORNER` |
| `bench/filter_check.py`, `bench/bank_check.py` | the built filter through the loop model on the tt table, and the bank's order at its ends and top carry on the extracted ring (the planted faults' checks) |
| `bench/behavioural/` | behavioural stand-ins used to close the loop first, never part of the product |
| `bench/plot_*.py` | lock, tuning, phase-noise and layout plots |
| `src/measure/`, `src/tools/` | measurement code (edges, phase error, spur, power, model comparison) |
| `tests/` | known-answer tests, test cases, planted faults |
| `signoff/` | sign-off configuration, locked limits and open items |
| `doc/` | datasheet, review table, failure notes, crossings, plots |
