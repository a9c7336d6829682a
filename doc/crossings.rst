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
part. Six of them, the crossings, are run outside CI by ``make crossings``, which runs
one short testbench of every block at each crossing and once at tt for comparison.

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
   * - sf_cold
     - sf
     - 1.71 V
     - -40 C
     - high
     - make crossings
   * - fs_hot
     - fs
     - 1.89 V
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
supply and temperature. Near threshold the ring is slowest cold and fastest hot, and the
skewed processes move the window and the pump against the ring, so sf_cold puts sf at
the cold end and fs_hot puts fs at the hot end, each with the passives of its direction.
tt_rc_high and tt_rc_low move the passives against the transistors on their own.

2 Runs
------

Every figure in section 3 comes from ``make crossings CROSSING_JOBS=2`` on the cells of
commit 377e37c, with two single-thread ngspice runs at once. The 63 runs took 441 s,
and the summary of bench/crossings.py reports 63 runs ok and 0 failed. The window run
at fs_hot printed "Warning: Dynamic gmin stepping failed" at one point of its DC sweep
of vctrl, followed by "True gmin stepping completed". Since commit 377e37c
bench/crossings.py counts a stepping method that a later one makes good as no trouble,
as the loop bench does, and the summary made before that change counted this run as
failed. All figures come from the schematic netlists (spice/\*.spice, with their
estimated wire loads). The drawn ring was run only in the further runs of section 5.

Each run has its own folder, build/crossings/CORNER/DECK, with its log, exit status and
run time, and bench/crossings.py collects the figures that every run printed into
build/crossings/summary.txt. ``make crossings`` fails when a run crashes, prints no
figure, prints a figure that is not a number, or reports a failed meas. The one
exception is the meas of reif_div_count that looks for an output edge past the last one
counted, which must fail. The testbenches print figures but no verdict, so every figure
below was compared with the architecture's budget by reading it.

One testbench was chosen for each block, short but still showing the block doing its
job. The table gives the choice and its run time at tt in the run above, two runs at
once. The times of the other testbenches come from earlier single runs at tt by
bench/blockrun, outside ``make crossings``, and were not repeated on the present cells.

.. list-table::
   :header-rows: 1
   :widths: 13 22 9 56

   * - Block
     - Testbench
     - Time
     - Reason
   * - reif_bias
     - reif_bias_dead
     - 0.9 s
     - Start-up from the zero-current state. reif_bias_op (0.3 s) gives only an
       operating point, which cannot show the start-up.
   * - reif_pfd
     - reif_pfd_reset
     - 6.0 s
     - Shortest of the seven detector benches.
   * - reif_cp
     - reif_cp_tran
     - 8.7 s
     - Steered pulses into a filter, both locked and a single up pulse.
   * - reif_lpf
     - static deck of bench/tables.py
     - 5.8 s
     - The filter has no block testbench. This deck fits R, C1 and C2 to the filter's
       admittance at 20 kHz and 5 MHz, as the loop tables do.
   * - reif_window
     - reif_window_trip
     - 9.6 s
     - Taps, both trip points and the comparator delays in one run. reif_window_start
       (1.5 s), reif_window_preset (4.0 s) and reif_window_taps do not trip the
       comparators.
   * - reif_ldo
     - reif_ldo_ac
     - 0.4 s
     - Loop, supply rejection and noise in one run.
   * - reif_osc
     - reif_osc_bufload
     - 22.8 s
     - The ring at two bands with the four phase buffers as load. reif_osc_temp (38 s)
       and reif_osc_corner (48 s) take longer.
   * - reif_buf
     - reif_buf_tran
     - 7.3 s
     - Delay, edges, duty cycle, power and input capacitance in one run.
   * - reif_div
     - reif_div_count
     - 59.1 s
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
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - Iunit (uA)
     - 0.981
     - 0.722
     - 1.435
     - 0.639
     - 1.637
     - 0.804
     - 1.266
   * - nbias copy (uA)
     - 10.12
     - 7.39
     - 14.76
     - 6.55
     - 16.83
     - 8.25
     - 13.04
   * - pbias copy (uA)
     - 10.00
     - 7.35
     - 14.58
     - 6.48
     - 16.77
     - 8.20
     - 12.92
   * - nbias at 90% (us)
     - 2.57
     - 3.15
     - 2.04
     - 3.25
     - 1.96
     - 3.18
     - 1.98
   * - ncp at 90% (us)
     - 1.52
     - 2.05
     - 1.06
     - 2.20
     - 1.00
     - 1.85
     - 1.19

Iunit follows the filter resistor on purpose, so Icp R stays fixed. This deck does not
print Iunit R, which reif_bias_op gives. The sequencer's 2 us bias settle is sized from
reif_bias_enable, which starts from the enable and was not run at the crossings.

3.2 Detector (reif_pfd_reset)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's reset pulse at coincident sharp edges is given below. Its budget is
150 ps or more at the fast corner and 1 ns or less at the slow corner, which every
crossing meets. The detector has no passives, so tt_rc_high and tt_rc_low repeat tt.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - up pulse (ps)
     - 332.4
     - 455.0
     - 306.9
     - 396.0
     - 320.5
     - 332.4
     - 332.4
   * - dn pulse (ps)
     - 333.1
     - 455.6
     - 307.6
     - 396.6
     - 321.1
     - 333.1
     - 333.1
   * - up peak over vdd
     - 1.020
     - 1.028
     - 1.019
     - 1.033
     - 1.016
     - 1.020
     - 1.020

3.3 Pump (reif_cp_tran)
~~~~~~~~~~~~~~~~~~~~~~~

The pump runs at code 11 from ideal bias currents into the deck's own filter (16 kOhm,
50 pF, 0.6 pF), so only the filter follows the passives. The locked cycle has equal up
and dn pulses of 200 ps every 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - single 1 ns up pulse (fC)
     - 10.21
     - 9.65
     - 10.44
     - 9.43
     - 10.47
     - 10.21
     - 10.23
   * - up current early in the pulse (uA)
     - 10.06
     - 8.47
     - 10.05
     - 7.09
     - 9.97
     - 10.17
     - 9.95
   * - net charge of a locked cycle (fC)
     - -0.037
     - -0.132
     - +0.192
     - -0.242
     - +0.315
     - -0.037
     - -0.037
   * - ripple of a locked cycle (mV)
     - 0.156
     - 0.166
     - 0.826
     - 0.410
     - 1.225
     - 0.139
     - 0.177

The net charge of a locked cycle changes sign at the fast hot corners, and at fs_hot it
is +0.315 fC, eight times that at tt, with a ripple of 1.225 mV. At sf_cold the up
current early in the pulse is 7.09 uA, 30% under tt, while the charge of the 1 ns pulse
is only 8% under. The up/down mismatch budget (5% in the window) is measured by
reif_cp_dc, which was not run at the crossings.

3.4 Filter (static deck of bench/tables.py)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter's elements and corner frequencies are given below. The zero is that of R
with C1, and the pole that of R with C1 and C2 in series.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - R (kOhm)
     - 8.108
     - 8.903
     - 7.387
     - 8.972
     - 7.329
     - 9.228
     - 6.916
   * - C1 (pF)
     - 100.2
     - 112.0
     - 89.0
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
     - 1.359
     - 1.068
   * - zero (kHz)
     - 195.8
     - 159.6
     - 242.1
     - 158.3
     - 244.0
     - 153.9
     - 258.6
   * - ripple pole (MHz)
     - 16.43
     - 13.31
     - 20.43
     - 13.21
     - 20.59
     - 12.84
     - 21.82

Icp R is fixed by construction, so the crossover does not follow the filter's
passives, while the zero moves from 154 to 259 kHz. The same deck at the sign-off
corners, ``python3 bench/crossings.py filter CORNER DIR`` at commit 0aef0fe (whose
filter cell and corner settings are unchanged), gives a zero of 146.4 kHz at ss and
263.9 kHz at ff, so no crossing moves the zero or the ripple pole outside what the
sign-off corners already cover. The budgets of the zero and the ripple pole are set
against the crossover, which was not measured at the crossings.

3.5 Window (reif_window_trip)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window's reference is a bandgap core on vertical PNPs, and its ladder puts vlo,
vmid and vhi at 13/12, 14/12 and 15/12 of vref. The reference, taps and comparators
are given below. The comparators run from an ideal 10 uA nbias in this deck. The trip
offsets are the trip points less their taps.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - vref (V)
     - 0.7903
     - 0.7890
     - 0.7857
     - 0.7875
     - 0.7856
     - 0.7913
     - 0.7893
   * - vlo tap (V)
     - 0.8558
     - 0.8543
     - 0.8507
     - 0.8528
     - 0.8502
     - 0.8570
     - 0.8544
   * - vmid tap (V)
     - 0.9216
     - 0.9200
     - 0.9161
     - 0.9184
     - 0.9156
     - 0.9229
     - 0.9202
   * - vhi tap (V)
     - 0.9874
     - 0.9857
     - 0.9816
     - 0.9840
     - 0.9810
     - 0.9888
     - 0.9859
   * - window width (mV)
     - 131.7
     - 131.4
     - 130.9
     - 131.2
     - 130.8
     - 131.8
     - 131.5
   * - hysteresis hi, lo (mV)
     - 1.31, 1.36
     - 1.08, 1.12
     - 0.95, 0.99
     - 0.98, 1.06
     - 0.87, 0.87
     - 1.31, 1.36
     - 1.31, 1.38
   * - trip offset hi, lo (mV)
     - +0.09, -0.08
     - +0.11, -0.10
     - -0.57, +0.59
     - +0.05, -0.08
     - -0.62, +0.70
     - +0.10, -0.08
     - +0.08, -0.11
   * - delay lo, hi at 20 mV overdrive (ns)
     - 160, 142
     - 115, 83
     - 174, 146
     - 95, 69
     - 225, 196
     - 160, 142
     - 159, 142
   * - input capacitance (fF)
     - 87.2
     - 86.9
     - 86.8
     - 85.9
     - 88.0
     - 87.6
     - 86.7

vref stays within 0.7856 to 0.7913 V and vhi within 0.9810 to 0.9888 V over the seven
corners, so process, supply and passives move the window by less than 8 mV. The limits
of reif_window_taps (vhi at 0.975 V or more, vlo at 0.862 V or less) hold at every
corner. The window is 131 mV wide and reaches 0.55 of a 1.8 V supply, wider and higher
than the architecture's budget (section 4). reif_cp_dc judges the pump mismatch from
0.84 to 0.97 V, which leaves out the top 11 to 19 mV of the window at every corner. At
the fast hot corners the hi comparator trips about 0.6 mV under its tap and the lo
comparator as much over its own, and the delays are longest at fs_hot.

3.6 Regulator (reif_ldo_ac)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator runs from an ideal 10 uA nbias at vctrl = vdd / 2 into a resistor and
2 pF. The loads of 2250, 800 and 600 Ohm draw 0.38 to 1.57 mA. The budgets are a
closed-loop pole of 25 MHz or more, a DC rejection of 40 dB or more and an input noise
of 15 nV/sqrt(Hz) or less.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - vreg - vctrl (mV)
     - -3.6
     - -2.6
     - -3.7
     - -3.3
     - -4.3
     - -3.3
     - -4.1
   * - loop gain at 800 Ohm
     - 36.6
     - 68.9
     - 22.6
     - 45.2
     - 23.9
     - 40.0
     - 32.6
   * - pole at 2250 Ohm (MHz)
     - 25.2
     - 33.1
     - 11.5, missed
     - 33.1
     - 10.5, missed
     - 25.0
     - 24.7, missed
   * - pole at 800 Ohm (MHz)
     - 52.4
     - 61.2
     - 34.5
     - 59.6
     - 36.8
     - 51.5
     - 52.2
   * - pole at 600 Ohm (MHz)
     - 60.8
     - 68.8
     - 42.5
     - 66.0
     - 46.4
     - 59.5
     - 61.0
   * - phase margin at 600 Ohm (deg)
     - 65.5
     - 62.0
     - 73.1
     - 64.5
     - 71.4
     - 64.2
     - 67.6
   * - DC rejection (dB)
     - 45.7
     - 46.8
     - 42.1
     - 45.6
     - 43.3
     - 46.4
     - 44.8
   * - input noise at 1 MHz (nV/sqrt(Hz))
     - 11.6
     - 9.1
     - 15.7, missed
     - 9.8
     - 15.8, missed
     - 11.0
     - 12.5
   * - input noise at 10 MHz (nV/sqrt(Hz))
     - 8.3
     - 6.3
     - 11.7
     - 6.6
     - 11.6
     - 8.0
     - 8.7

The loop gain at 2250 Ohm falls to 24.2 at ff_hot and 22.0 at fs_hot, against 53.6 at
tt, and the light-load pole with it. The cold corners keep the most margin.

3.7 Ring (reif_osc_bufload)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring runs at coarse 01 and vreg 0.9 V with the four phase buffers as load. The
phases are those of net b and of out1, each after a rising edge of a.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - frequency at band 16 (MHz)
     - 547.3
     - 311.6
     - 727.2
     - 323.3
     - 542.2
     - 517.1
     - 576.2
   * - frequency at band 6 (MHz)
     - 638.5
     - 384.1
     - 806.9
     - 403.1
     - 598.7
     - 622.4
     - 653.3
   * - ring current at band 16 (mA)
     - 1.155
     - 0.614
     - 1.854
     - 0.679
     - 1.420
     - 1.152
     - 1.157
   * - b after a at band 16 (deg)
     - 89.84
     - 90.27
     - 89.92
     - 90.03
     - 89.92
     - 89.85
     - 89.84
   * - out1 after out0 at band 16 (deg)
     - 90.05
     - 90.10
     - 90.05
     - 90.09
     - 90.03
     - 90.05
     - 90.06

The ring oscillated in quadrature at every crossing. At a fixed vreg the cold slow
corners are the slowest, ss_cold 43% and sf_cold 41% under tt, because the ring devices
run close to their threshold at 0.9 V. fs_hot runs within 1% of tt at band 16. Section 5
gives the span ends.

3.8 Buffer (reif_buf_tran)
~~~~~~~~~~~~~~~~~~~~~~~~~~

The buffer pair is driven by pulse stand-ins for the ring nets, 0.9 V swing at 600 MHz,
with 150 fF on each output. The buffer has no passives, so tt_rc_high and tt_rc_low
repeat tt.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - delay, rising (ps)
     - 277.8
     - 354.4
     - 264.8
     - 342.5
     - 245.6
     - 277.8
     - 277.8
   * - delay, falling (ps)
     - 418.3
     - 500.3
     - 417.3
     - 486.4
     - 373.5
     - 418.3
     - 418.3
   * - rise, fall time 10 to 90% (ps)
     - 86.2, 83.2
     - 110.8, 87.0
     - 81.5, 90.1
     - 111.0, 76.3
     - 76.0, 96.0
     - 86.2, 83.2
     - 86.2, 83.2
   * - duty cycle
     - 0.584
     - 0.588
     - 0.592
     - 0.586
     - 0.577
     - 0.584
     - 0.584
   * - four buffers (mW)
     - 5.23
     - 4.06
     - 4.95
     - 3.94
     - 6.86
     - 5.23
     - 5.23
   * - input capacitance (fF)
     - 36.1
     - 35.6
     - 34.7
     - 35.3
     - 34.1
     - 36.1
     - 36.1

The four buffers draw 5.23 mW at tt, over the architecture's typical share of 3 mW
(section 4). fs_hot draws the most, 6.86 mW at 1.89 V.

3.9 Divider (reif_div_count)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider was clocked at 400, 600 and 800 MHz through a tap-sized driver, nine cases
from N = 8 to 12. At every crossing each case counted N clock edges from the reset
release to the first output edge and N edges in each of the five intervals after it,
with no output edge past the last. The divider has no passives, so tt_rc_high and
tt_rc_low repeat tt.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - tt_rc_high
     - tt_rc_low
   * - cases dividing exactly
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
   * - clock to output, every case (ps)
     - 391.7 to 393.4
     - 590.5 to 593.9
     - 349.7 to 351.1
     - 426.2 to 428.6
     - 378.3 to 379.1
     - 391.7 to 393.4
     - 391.7 to 393.4
   * - supply current at 600 MHz, N = 12 (uA)
     - 40.0
     - 35.2
     - 42.1
     - 34.6
     - 48.5
     - 40.0
     - 40.0

4 Misses
--------

Every block worked at every crossing in its own testbench. The misses of a block
budget, a specification row or a bench check are listed below, with the run that showed
each and a name for the list of open items (signoff/pending). The search's fastest code
now reaches 653.2 MHz at vhi at ss_cold on the extracted ring (section 5.2), so
crossing-ss-cold-search is met. The lowest frequency at ff_hot, missed on the schematic
against the earlier window, is 354.7 MHz on the extracted ring and meets range_low. The
ring-start misses of the drawing without the start hold at ss_cold and sf_cold are closed
on the drawing with it (section 5.3).

.. list-table::
   :header-rows: 1
   :widths: 17 10 19 26 28

   * - Name
     - Corner
     - Figure (run)
     - Miss
     - Cause
   * - crossing-ss-cold-supply-step
     - ss_cold
     - supply_step (make crossing-vco, extracted, section 5.2)
     - 0.884% against 0.5% or less, on the down step (0.652% up).
     - Not isolated at the crossings. The row is open at the sign-off points too
       (reif:spec:supply_step), and signoff sim at ss and -40 C gave the same 0.884%.
   * - crossing-sf-cold-supply-step
     - sf_cold
     - supply_step (make crossing-vco, extracted, section 5.2)
     - 0.790% on the down step (0.406% up).
     - Not isolated, as at ss_cold.
   * - crossing-ff-hot-supply-step
     - ff_hot
     - supply_step (make crossing-vco, extracted, section 5.2)
     - 0.689% on the down step (0.588% up).
     - Not isolated. At ff, 1.89 V and 125 C the row is met with 0.4865% (signoff sim,
       extracted ring of ef2a7bf).
   * - crossing-fs-hot-supply-step
     - fs_hot
     - supply_step (make crossing-vco, extracted, section 5.2)
     - 0.630% on the down step (0.521% up).
     - Not isolated.
   * - crossing-ldo-light-load
     - ff_hot, fs_hot, tt_rc_low
     - regulator pole at 2250 Ohm (reif_ldo_ac)
     - 11.5, 10.5 and 24.7 MHz against 25 MHz or more (25.2 MHz at tt).
     - The loop gain at that load falls to 24.2 and 22.0 at the fast hot corners (53.6
       at tt). Not isolated further. The load draws 0.38 to 0.42 mA, while the
       extracted ring draws 1.084 mA at ff_hot and 0.868 mA at fs_hot at its slowest
       code and vlo (make crossing-vco), and the schematic ring 0.542 mA at tt_rc_low
       (section 5.1).
   * - crossing-ff-hot-ldo-noise
     - ff_hot
     - regulator input noise at 1 MHz (reif_ldo_ac)
     - 15.7 nV/sqrt(Hz) against 15 or less.
     - Thermal noise rises at 125 C. The jitter row is judged on the model's estimate at
       the sign-off corners, which was not run at the crossings.
   * - crossing-fs-hot-ldo-noise
     - fs_hot
     - regulator input noise at 1 MHz (reif_ldo_ac)
     - 15.8 nV/sqrt(Hz) against 15 or less.
     - As at ff_hot.
   * - reif-window-span
     - every corner
     - window taps (reif_window_trip)
     - 130.8 to 131.8 mV wide against about 110 mV, and vhi at 0.981 to 0.989 V against
       0.53 of VDD (0.954 V at 1.8 V).
     - The taps sit at 13/12 to 15/12 of the bandgap vref so that the ring's span
       carries its spread, as reif_window_taps checks. The budget is written in
       fractions of VDD, for a window that followed the supply.
   * - reif-buf-power
     - tt
     - four buffers at 600 MHz (reif_buf_tran)
     - 5.23 mW against the architecture's typical share of 3 mW.
     - Not isolated. The deck drives the buffers from ideal pulses. The power row of the
       specification is judged on the whole loop, which was not run at the crossings.

5 Further runs
--------------

reif_osc_bufload does not reach the ends of the tuning span, so further runs were made
outside ``make crossings``. They are listed here with their figures.

5.1 Span ends
~~~~~~~~~~~~~

``bench/blockrun bench/blocks/reif_osc_corner.spice CORNER`` was run on the cells of
commit 0aef0fe, whose ring is the present one without its start hold. It runs the
slowest code (coarse 00, band 31) and the fastest (coarse 11, band 0) at a fixed vreg
with light buffer loads, so its frequencies are higher than the vco bench's. sf_cold
and fs_hot were not run by this deck.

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
ss_cold than at ss.

5.2 vco bench on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossing-vco CROSSING=CORNER`` runs the vco bench with the header of that corner,
the extracted ring in place of spice/reif_osc.spice and the schematics of the other
cells. It sweeps every band of coarse 00, 01 and 11 at vlo and vhi, takes its step code
from reif_model startup on the corner's own tables, steps the supply by 90 mV either
way with vctrl held, and starts the ring at band 31 of each coarse code from two static
states and from the regulator's ramp. The runs were made on the tree of commit 849a88d
with the extraction of layout/reif_osc.tcl of commit ef2a7bf, in which the start hold
is not drawn. The window is that of the bench's own operating point, with nbias from
reif_bias in place of the trip deck's ideal 10 uA, and lies within 5 mV of section 3.5.
The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure, extracted ring
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - window vlo, vmid, vhi (V)
     - 0.8524, 0.9179, 0.9835
     - 0.8536, 0.9192, 0.9849
     - 0.8502, 0.9156, 0.9810
     - 0.8543, 0.9201, 0.9858
   * - fmin_mhz
     - 114.27
     - 354.72
     - 114.72
     - 278.58
   * - fmax_mhz
     - 686.07
     - 1053.95
     - 689.13
     - 867.33
   * - band_overlap_pct
     - 2034.22
     - 1336.01
     - 2030.20
     - 1708.61
   * - coarse 11, band 2 at vhi (MHz)
     - 653.2
     - 1029.9
     - 654.8
     - 848.4
   * - search_margin_pct
     - 8.86
     - 71.65
     - 9.13
     - 41.40
   * - coarse 00, band 31 at vlo (MHz)
     - 114.3
     - 354.7
     - 114.7
     - 278.6
   * - bottom_margin_pct
     - 71.43
     - 11.32
     - 71.32
     - 30.36
   * - step code from reif_model startup
     - coarse 11, band 2, vctrl 0.9605 V
     - coarse 01, band 22, vctrl 0.9069 V
     - coarse 11, band 2, vctrl 0.9586 V
     - coarse 11, band 22, vctrl 0.9067 V
   * - step point from the sweep, vctrl (V)
     - 0.9603
     - 0.9102
     - 0.9582
     - 0.9102
   * - frequency change, step up, down (%)
     - 0.652, 0.884
     - 0.588, 0.689
     - 0.406, 0.790
     - 0.521, 0.630
   * - supply_step_pct
     - 0.8836, missed
     - 0.6888, missed
     - 0.7901, missed
     - 0.6296, missed
   * - start_failures
     - 1, missed
     - 0
     - 1, missed
     - 0
   * - bench time (s)
     - 1154
     - 872
     - 1334
     - 938

The vco bench was run at ss_cold, ff_hot, sf_cold and fs_hot. It was not run at
tt_rc_high and tt_rc_low. The architecture's budget asks 630 MHz or more at vhi on the
search's fastest code (search_margin_pct 5 or more) and 380 MHz or less at vlo on the
slowest code (bottom_margin_pct 5 or more), and both hold at every crossing run, with
the least margins 8.86% at ss_cold and 11.32% at ff_hot. range_low, range_high and
band_overlap hold as well. supply_step misses its 0.5% at all four crossings, and one
start case misses at each cold crossing (section 4).

The vco bench by ``signoff sim signoff/reif.toml vco --corner ss --at temp=-40``, the
conditions of ss_cold, on the extracted ring of ef2a7bf gave the same search_margin_pct
(8.86), supply_step_pct (0.884) and start_failures (1). With ``--corner ff --at
temp=125`` (1.89 V) it gave a lowest frequency of 358.62 MHz (bottom_margin_pct 10.35)
and a supply_step_pct of 0.4865, against 354.72 MHz and 0.6888 at ff_hot, 1.71 V.

5.3 Ring start
~~~~~~~~~~~~~~

The vco bench judges each start over the longer of 25 ns and 4.5 periods of band 31 at
vlo, from 125 ns on for a start from the regulator's ramp. On the extracted ring without
the start hold, eight of the nine starts reached quadrature at each cold crossing. The
start from the regulator's ramp at coarse 00, band 31 did not. The ring left its
symmetric state only at 118.2 ns (ss_cold) and 134.2 ns (sf_cold), and its periods still
differed by 3% and 8% within the judged span. At coarse 01 and 11 the same start
separated a and c at 79.8 to 105.0 ns. At the hot crossings every start reached
quadrature, and the ramp starts separated a and c within 30 ns.

The start hold on net a is in the schematic ring. ``bench/blockrun
bench/blocks/reif_osc_enable.spice CORNER`` starts the schematic ring from the
regulator's enable with every net at 0 V, and the table gives when it reaches
quadrature.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Start from the regulator's enable, schematic with start hold
     - ss_cold
     - sf_cold
   * - quadrature after the enable (ns)
     - 94 to 97
     - 76 to 80

reif_ctrl waits 16 reference cycles (320 ns) for the regulator and ring start, which
these times meet. The start hold is drawn in commit ab2a162. On that extraction every
start case of the vco bench reached quadrature at sf_cold, tt_rc_high and tt_rc_low
(make crossing-vco on the cells of 1a222b9) and at ss, 1.71 V, -40 C (signoff sim on
the same cells), so the two ring-start misses of the drawing without the hold are
closed. The table gives the other figures of the runs on that extraction.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure, extraction of ab2a162
     - ss_cold (signoff sim)
     - sf_cold
     - tt_rc_high
     - tt_rc_low
   * - fmin_mhz
     - 113.32
     - 113.78
     - 207.13
     - 251.79
   * - fmax_mhz
     - 676.88
     - 680.07
     - 927.19
     - 956.80
   * - search_margin_pct
     - 7.47
     - 7.77
     - 48.33
     - 55.15
   * - bottom_margin_pct
     - 71.67
     - 71.55
     - 48.22
     - 37.05
   * - supply_step_pct
     - 0.856
     - 0.719
     - 0.261
     - 0.247
   * - start_failures
     - 0
     - 0
     - 0
     - 0
   * - bench time (s)
     - 1158
     - 1250
     - 903
     - 880

The hold's nfets add about 3.8 fF to each ring net, which lowers the search's fastest
code at vhi by 1.2 to 1.3% at the cold crossings. The supply step at tt_rc_high and
tt_rc_low is met.
