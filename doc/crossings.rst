.. ----------------------------------------------------------------------------
.. crossings.rst   block testbenches at the corner crossings
.. ----------------------------------------------------------------------------

REIF corner crossings
=====================

1 Crossings
-----------

The sign-off corners pair each process with one end of the supply and temperature
ranges and with the passives of the same direction. The specification allows a supply
of 1.71 to 1.89 V and a die from -40 to 125 C, so other pairings can occur on a real
part. Four of them, the crossings, are run outside CI by ``make crossings``, which runs
the shortest testbench of every block at each crossing and once at tt for comparison.

The corners are listed below. The corner names are those of bench/header.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 22 22

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Run by
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
     - CI and make crossings
   * - ss
     - ss
     - 1.71 V
     - 125 C
     - high
     - CI
   * - ff
     - ff
     - 1.89 V
     - -40 C
     - low
     - CI
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - make crossings
   * - ff_hot
     - ff
     - 1.71 V
     - 125 C
     - low
     - make crossings
   * - tt_rc_high
     - tt
     - 1.80 V
     - 27 C
     - high
     - make crossings
   * - tt_rc_low
     - tt
     - 1.80 V
     - 27 C
     - low
     - make crossings

ss_cold and ff_hot keep the passives of their sign-off corner, so each moves only
supply and temperature, and the passives are moved against the transistors on their own
in tt_rc_high and tt_rc_low.

2 Runs
------

Every figure in section 3 comes from ``make crossings`` at commit 0aef0fe, run in a
fresh clone with three single-thread ngspice runs at once. The 45 runs took 172 s.
Every run finished and printed its figures, so the summary reported no failed run. All
figures come from the schematic netlists (spice/\*.spice, with their estimated wire
loads). The drawn ring was run only in the further runs of section 5.

Each run has its own folder, build/crossings/CORNER/DECK, with its log, exit status and
run time, and bench/crossings.py collects the figures that every run printed into
build/crossings/summary.txt. ``make crossings`` fails when a run crashes, prints no
figure, prints a figure that is not a number, or reports a failed meas. The one
exception is the meas of reif_div_count that looks for an output edge past the last one
counted, which must fail. The testbenches print figures but no verdict, so every figure
below was compared with its budget in the architecture by reading it.

One testbench was chosen for each block, the shortest that still shows the block doing
its job. The table gives the choice and its run time at tt. The times of the other
testbenches come from single runs at tt by bench/blockrun, outside ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 13 22 9 56

   * - Block
     - Testbench
     - Time
     - Reason
   * - reif_bias
     - reif_bias_dead
     - 0.5 s
     - Start-up from the zero-current state. reif_bias_op (0.3 s) gives only an
       operating point, which cannot show the start-up.
   * - reif_pfd
     - reif_pfd_reset
     - 3.8 s
     - Shortest of the seven detector benches.
   * - reif_cp
     - reif_cp_tran
     - 6.1 s
     - Shortest. Steered pulses into a filter, both locked and a single up pulse.
   * - reif_lpf
     - static deck of bench/tables.py
     - 2.6 s
     - The filter has no block testbench. This deck fits R, C1 and C2 to the filter's
       admittance at 20 kHz and 5 MHz, as the loop tables do.
   * - reif_window
     - reif_window_trip
     - 7.2 s
     - Shortest that trips the comparators. reif_window_start (1.5 s) and
       reif_window_preset (4.0 s) do not trip them.
   * - reif_ldo
     - reif_ldo_ac
     - 0.2 s
     - Shortest. Loop, supply rejection and noise.
   * - reif_osc
     - reif_osc_bufload
     - 14.3 s
     - Shortest (reif_osc_temp 38 s, reif_osc_corner 48 s). The ring at two bands
       with the four phase buffers as load.
   * - reif_buf
     - reif_buf_tran
     - 5.6 s
     - Shortest.
   * - reif_div
     - reif_div_count
     - 48.9 s
     - Shortest that divides more than once. reif_div_reset (20 s) stops at the first
       output edge.

The filter's elements set the loop's zero and ripple pole, and the loop is judged by
the model bench (bandwidth and peaking rows). The model bench was not run at the
crossings, so section 3.4 gives the elements and their corner frequencies only.

3 Figures
---------

3.1 Bias (reif_bias_dead)
~~~~~~~~~~~~~~~~~~~~~~~~~

The bias left the zero-current state at every crossing. The currents are those of the
consumer copies 5 us after the start, and the times are when each reaches 90% of that
value.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - Iunit (uA)
     - 0.981
     - 0.722
     - 1.435
     - 0.804
     - 1.266
   * - nbias copy (uA)
     - 10.12
     - 7.39
     - 14.76
     - 8.25
     - 13.04
   * - pbias copy (uA)
     - 10.00
     - 7.35
     - 14.58
     - 8.20
     - 12.92
   * - nbias at 90% (us)
     - 2.57
     - 3.15
     - 2.04
     - 3.18
     - 1.98
   * - ncp at 90% (us)
     - 1.52
     - 2.05
     - 1.06
     - 1.85
     - 1.19

Iunit follows the filter resistor on purpose, so Icp R stays fixed. This deck does not
print Iunit R, which reif_bias_op gives.

3.2 Detector (reif_pfd_reset)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's reset pulse at coincident sharp edges is given below. Its budget is
150 ps or more at the fast corner and 1 ns or less at the slow corner. The detector has
no passives, so tt_rc_high and tt_rc_low repeat tt.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - up pulse (ps)
     - 332.4
     - 455.0
     - 306.9
     - 332.4
     - 332.4
   * - dn pulse (ps)
     - 333.1
     - 455.6
     - 307.6
     - 333.1
     - 333.1
   * - up peak over vdd
     - 1.020
     - 1.028
     - 1.019
     - 1.020
     - 1.020

3.3 Pump (reif_cp_tran)
~~~~~~~~~~~~~~~~~~~~~~~

The pump runs at code 11 from ideal bias currents into the deck's own filter (16 kOhm,
50 pF, 0.6 pF), so only the filter follows the passives. The locked cycle has equal up
and dn pulses of 200 ps every 20 ns, and its net charge is positive into the filter.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - single 1 ns up pulse (fC)
     - 10.21
     - 9.65
     - 10.44
     - 10.21
     - 10.23
   * - up current early in the pulse (uA)
     - 10.06
     - 8.47
     - 10.05
     - 10.17
     - 9.95
   * - net charge of a locked cycle (fC)
     - -0.037
     - -0.132
     - +0.192
     - -0.037
     - -0.037
   * - ripple of a locked cycle (mV)
     - 0.156
     - 0.166
     - 0.826
     - 0.139
     - 0.177

The net charge at ff_hot is five times that at tt and of the other sign. The up/down
mismatch budget (5% in the window) is measured by reif_cp_dc, which was not run at the
crossings.

3.4 Filter (static deck of bench/tables.py)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter's elements and corner frequencies are given below. The zero is that of R
with C1, and the pole that of R with C1 and C2 in series.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - R (kOhm)
     - 8.108
     - 8.903
     - 7.387
     - 9.228
     - 6.916
   * - C1 (pF)
     - 100.2
     - 112.0
     - 89.0
     - 112.0
     - 89.0
   * - C2 (pF)
     - 1.209
     - 1.359
     - 1.068
     - 1.359
     - 1.068
   * - zero (kHz)
     - 195.8
     - 159.6
     - 242.1
     - 153.9
     - 258.6
   * - ripple pole (MHz)
     - 16.43
     - 13.31
     - 20.43
     - 12.84
     - 21.82

Icp R is fixed by construction, so the crossover does not follow the filter's
passives, while the zero moves from 154 to 259 kHz. The same run at the sign-off
corners, ``python3 bench/crossings.py filter CORNER DIR``, gives a zero of 146.4 kHz
at ss and 263.9 kHz at ff, so no crossing moves the zero or the ripple pole outside
what the sign-off corners already cover.

3.5 Window (reif_window_trip)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window's reference, taps and comparators are given below. The comparators run from
an ideal 10 uA nbias in this deck. The trip offsets are the trip points less their taps.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - vref (V)
     - 0.7953
     - 0.8006
     - 0.8164
     - 0.7781
     - 0.8197
   * - vlo, vmid, vhi taps (V)
     - 0.8477, 0.9007, 0.9537
     - 0.8532, 0.9066, 0.9599
     - 0.8702, 0.9246, 0.9789
     - 0.8296, 0.8815, 0.9333
     - 0.8734, 0.9280, 0.9826
   * - window width (mV)
     - 106.0
     - 106.7
     - 108.8
     - 103.7
     - 109.2
   * - hysteresis hi, lo (mV)
     - 1.30, 1.32
     - 1.11, 1.11
     - 0.95, 1.02
     - 1.34, 1.31
     - 1.31, 1.31
   * - trip offset hi, lo (mV)
     - +0.06, -0.05
     - +0.13, -0.09
     - -0.54, +0.56
     - +0.12, -0.03
     - +0.08, -0.06
   * - delay lo, hi at 20 mV overdrive (ns)
     - 155, 141
     - 113, 113
     - 171, 146
     - 157, 141
     - 155, 138
   * - input capacitance (fF)
     - 85.1
     - 86.7
     - 97.9
     - 82.7
     - 98.2

The window is fixed in volts, but its reference follows the passives, and the taps move
from 0.830 V (vlo, tt_rc_high) to 0.983 V (vhi, tt_rc_low). reif_cp_dc judges the pump
mismatch from 0.84 to 0.97 V as the taps over every corner, which these crossings
exceed at both ends.

3.6 Regulator (reif_ldo_ac)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator runs from an ideal 10 uA nbias at vctrl = vdd / 2 into a resistor and
2 pF. The loads of 2250, 800 and 600 Ohm draw 0.38 to 1.5 mA. The budgets are a
closed-loop pole of 25 MHz or more, a DC rejection of 40 dB or more and an input noise
of 15 nV/sqrt(Hz) or less.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - vreg - vctrl (mV)
     - -3.6
     - -2.6
     - -3.7
     - -3.3
     - -4.1
   * - loop gain at 800 Ohm
     - 36.6
     - 68.9
     - 22.6
     - 40.0
     - 32.6
   * - pole at 2250 Ohm (MHz)
     - 25.2
     - 33.1
     - 11.5, missed
     - 25.0
     - 24.7, missed
   * - pole at 800 Ohm (MHz)
     - 52.4
     - 61.2
     - 34.5
     - 51.5
     - 52.2
   * - pole at 600 Ohm (MHz)
     - 60.8
     - 68.8
     - 42.5
     - 59.5
     - 61.0
   * - phase margin at 600 Ohm (deg)
     - 65.5
     - 62.0
     - 73.1
     - 64.2
     - 67.6
   * - DC rejection (dB)
     - 45.7
     - 46.8
     - 42.1
     - 46.4
     - 44.8
   * - input noise at 1 MHz (nV/sqrt(Hz))
     - 11.6
     - 9.1
     - 15.7, missed
     - 11.0
     - 12.5
   * - input noise at 10 MHz (nV/sqrt(Hz))
     - 8.3
     - 6.3
     - 11.7
     - 8.0
     - 8.7

3.7 Ring (reif_osc_bufload)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring runs at coarse 01 and vreg 0.9 V with the four phase buffers as load. The
phases are those of net b and of out1, each after a rising edge of a.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - frequency at band 16 (MHz)
     - 543.7
     - 313.8
     - 735.9
     - 513.2
     - 573.2
   * - frequency at band 6 (MHz)
     - 637.3
     - 387.9
     - 824.9
     - 620.6
     - 652.7
   * - ring current at band 16 (mA)
     - 1.152
     - 0.617
     - 1.846
     - 1.150
     - 1.154
   * - b after a at band 16 (deg)
     - 89.85
     - 90.27
     - 89.92
     - 89.85
     - 89.84
   * - out1 after out0 at band 16 (deg)
     - 90.06
     - 90.11
     - 90.06
     - 90.05
     - 90.06

The ring oscillated in quadrature at every crossing. ss_cold is the slowest corner at a
fixed vreg, 42% under tt, because the ring devices run close to their threshold at
0.9 V. Section 5 gives the span ends.

3.8 Buffer (reif_buf_tran)
~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer pair is driven by pulse stand-ins for the ring nets, 0.9 V swing at 600 MHz,
with 150 fF on each output. The buffer has no passives, so tt_rc_high and tt_rc_low
repeat tt.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - delay, rising (ps)
     - 262.0
     - 329.5
     - 248.7
     - 262.0
     - 262.0
   * - delay, falling (ps)
     - 328.6
     - 422.0
     - 325.3
     - 328.6
     - 328.6
   * - rise, fall time 10 to 90% (ps)
     - 86.2, 83.2
     - 110.8, 87.0
     - 81.5, 90.1
     - 86.2, 83.2
     - 86.2, 83.2
   * - duty cycle
     - 0.540
     - 0.556
     - 0.546
     - 0.540
     - 0.540
   * - four buffers (mW)
     - 5.03
     - 3.93
     - 4.70
     - 5.03
     - 5.03
   * - input capacitance (fF)
     - 39.4
     - 33.5
     - 41.4
     - 39.4
     - 39.4

3.9 Divider (reif_div_count)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider was clocked at 400, 600 and 800 MHz through a tap-sized driver, nine cases
from N = 8 to 12. At every crossing each case counted N clock edges from the reset
release to the first output edge and N edges in each of the five intervals after it,
with no output edge past the last. The divider has no passives, so tt_rc_high and
tt_rc_low repeat tt.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - cases dividing exactly
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
   * - clock to output, every case (ps)
     - 391.7 to 393.4
     - 590.5 to 593.9
     - 349.7 to 351.1
     - 391.7 to 393.4
     - 391.7 to 393.4
   * - supply current at 600 MHz, N = 12 (uA)
     - 40.0
     - 35.2
     - 42.1
     - 40.0
     - 40.0

4 Misses
--------

Every block worked at every crossing in its own testbench. The further runs of
section 5 found the ring slow to start at ss_cold. The misses of a block budget, a
specification row or a bench check are listed below, with the run that showed each.

.. list-table::
   :header-rows: 1
   :widths: 11 21 32 36

   * - Corner
     - Figure (run)
     - Miss
     - Cause
   * - ss_cold
     - ring start from the regulator's enable (vco bench, section 5.4)
     - No edge within the 150 ns start run at coarse 00, 01 and 11, on the schematic and
       the extracted ring. In 1 us runs the extracted ring started after 260 ns at the
       codes and vctrl of reif_ctrl's start (coarse 00, band 18, vmid) and after 437 ns
       at coarse 11, band 31, vlo, against 49 and 48 ns at ss.
     - All four nets rise together to about half of vreg, where at -40 C on the slow
       process both devices of every inverter are near their threshold, and the ring
       leaves that state slowly. reif_ctrl waits 16 cycles (320 ns) for the start, sized
       from a 36 ns start. Its first count comes only after the preset to vmid, about
       9 us later. A start during that slow preset was not run.
   * - ss_cold
     - 600 MHz on the search's code (vco bench, section 5.3)
     - The fastest code that the search can choose (coarse 11, band 2) reaches 598.4 MHz at
       vhi on the extracted ring, and the vco bench stops on this check. range_high holds
       (band 0, 629.0 MHz).
     - Slow and cold is the slowest corner at the top of the range, 629.0 MHz at the
       fastest code against 718.9 MHz at ss (extracted).
   * - ss_cold
     - supply_step on the schematic (vco bench, section 5.3)
     - 1.49% against 0.5% or less. The extracted ring was not run, because the bench
       stopped before its supply step.
     - The row is missed on the schematic at every corner (0.86%, 0.56% and 0.95% at tt,
       ss and ff), as the datasheet records. ss_cold is the worst of them.
   * - ff_hot
     - range_low on the schematic (vco bench, section 5.2)
     - The lowest frequency is 420.1 MHz against 400 MHz or less. The extracted ring,
       which sign-off simulates, reaches 363.4 MHz and meets the row.
     - The ring runs near threshold at vlo, so the fast process is faster hot than cold
       there (434.1 MHz at ff_hot against 404.0 MHz at ff, slowest code at 0.846 V).
       vlo also sits higher at ff_hot (0.873 V against 0.848 V at tt), because the
       window reference follows the passives (0.820 V at tt_rc_low against 0.795 V at
       tt).
   * - ff_hot
     - regulator pole at 2250 Ohm, 0.38 mA (reif_ldo_ac)
     - 11.5 MHz against 25 MHz or more.
     - The loop gain at that load falls to 24 (54 at tt). Not isolated further. The ring
       does not draw so little at ff_hot, where even the slowest code draws 1.17 mA
       (vco bench), and the pole at 800 Ohm (1.07 mA) is 34.5 MHz.
   * - tt_rc_low
     - regulator pole at 2250 Ohm, 0.40 mA (reif_ldo_ac)
     - 24.7 MHz against 25 MHz or more (25.2 MHz at tt).
     - The same light-load point is 0.2 MHz over the budget at tt. The ring draws
       0.54 mA or more at tt at its slowest code (section 5.1).
   * - ff_hot
     - regulator input noise at 1 MHz (reif_ldo_ac)
     - 15.7 nV/sqrt(Hz) against 15 or less.
     - Thermal noise rises at 125 C. The jitter row is judged on the model's estimate at
       the sign-off corners, which was not run at the crossings.

5 Further runs
--------------

reif_osc_bufload does not reach the ends of the tuning span, so further runs were made
on the same netlists, outside ``make crossings``. They are listed here with their
figures.

5.1 Span ends
~~~~~~~~~~~~~

``bench/blockrun bench/blocks/reif_osc_corner.spice CORNER`` was run at every corner of
section 1. It runs the slowest code (coarse 00, band 31) and the fastest (coarse 11,
band 0) at a fixed vreg with light buffer loads, so its frequencies are higher than the
vco bench's.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - tt_rc_high
     - tt_rc_low
   * - slowest code at 0.846 V (MHz)
     - 266.2
     - 195.6
     - 404.0
     - 126.1
     - 434.1
     - 240.1
     - 293.7
   * - ring current, slowest code (mA)
     - 0.542
     - 0.475
     - 0.711
     - 0.254
     - 1.026
     - 0.542
     - 0.542
   * - fastest code at 0.954 V (MHz)
     - 1343.2
     - 1033.7
     - 1801.9
     - 956.5
     - 1506.7
     - 1341.3
     - 1345.5

The slowest code is faster at ff_hot than at ff, and the fastest code is slower at
ss_cold than at ss, so the vco bench was run at those two crossings.

5.2 vco bench at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~

The vco bench was run by ``python3 bench/vco.py --header HEADER --netlist NETLIST --dir
DIR --vdd 1.71 --coarse 0``, with coarse 00 alone because it holds the slowest bands.
HEADER was written by ``bench/header ff_hot``. NETLIST held the schematic cells in one
run, and in the other the extracted ring of ``make layout extract`` at commit 0aef0fe in
place of spice/reif_osc.spice. Both runs passed every start check.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at ff_hot, coarse 00
     - schematic
     - extracted
   * - window vlo (V)
     - 0.8731
     - 0.8731
   * - band 31 at vlo (MHz)
     - 420.1
     - 363.4
   * - band 0 at vlo (MHz)
     - 603.1
     - 491.8
   * - pass-device current at vlo (mA)
     - 1.170
     - 1.155

The extracted ring is 13.5% slower than the schematic at band 31, so range_low holds at
ff_hot for the product with 9% to spare, while the schematic misses it by 5%.

5.3 vco bench at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~

The same two runs were made at ss_cold with ``--coarse 3``, the fastest coarse code,
which holds the top of the range. The extracted run stopped after its band sweep on
the search's code (section 4), so its supply step and start checks were not run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at ss_cold, coarse 11
     - schematic
     - extracted
   * - window vlo, vhi (V)
     - 0.8518, 0.9583
     - 0.8518, 0.9583
   * - band 0 at vhi (MHz)
     - 786.6
     - 629.0
   * - band 2 at vhi, the search's fastest code (MHz)
     - 746.1
     - 598.4
   * - band 31 at vlo (MHz)
     - 248.4
     - 219.2
   * - supply_step (%)
     - 1.49
     - not run
   * - start checks in quadrature
     - 2 of 3
     - not run

The schematic reaches 786.6 MHz at its fastest code and vhi, over the 750 MHz that the
architecture asks of it at ss.

5.4 Ring start at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench's start checks were run alone at ss_cold for coarse 00, 01 and 11, by
calling its start_checks with vctrl at vlo. Each starts the ring at band 31 from a
static state (a and c high, or b and d high) and from the regulator's enable, with 1 mV
on one net.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Start at ss_cold, band 31
     - coarse 00
     - coarse 01
     - coarse 11
   * - static states, schematic
     - one of two
     - both, 191.3 MHz
     - both, 248.4 MHz
   * - static states, extracted
     - none of two
     - both, 167.9 MHz
     - both, 219.2 MHz
   * - regulator enable, schematic
     - no edge
     - no edge
     - no edge
   * - regulator enable, extracted
     - no edge
     - no edge
     - no edge

At coarse 00 the static starts that missed gave three edges where the check needs four
in the last 25 ns of its 70 ns run, which the 131 MHz slowest band cannot give at this
corner, so these misses are of the check's length and not of the ring. The starts from
the regulator's enable were run again for 1 us on the extracted ring, from a copy of
the vco bench's start deck, at ss_cold and at ss.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Start from the regulator's enable, extracted, 1 us
     - ss_cold
     - ss
   * - coarse 00, band 18, vctrl at 0.905 V (ns)
     - 260
     - 49
   * - coarse 11, band 31, vctrl at 0.852 V (ns)
     - 437
     - 48

The time is from the start of the run to where a and c first stand half of vreg apart.
The regulator is enabled at 5 ns.

The vco bench now judges each start over the longer of 25 ns and 4.5 periods of band 31
at vlo, and its runs at ss_cold last up to 164 ns. In `signoff sim signoff/reif.toml vco
--corner ss --at temp=-40` on commit bc7d301 (extracted ring) both static starts reach
quadrature at every coarse code (114.0, 167.9 and 219.2 MHz), and the three starts from
the regulator's ramp still end with the four nets at 0.503 to 0.510 V, vreg/2 being
0.444 V. Sign-off judges these cases on the project row ring_start, open in
signoff/pending.
