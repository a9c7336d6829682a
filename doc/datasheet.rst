.. ----------------------------------------------------------------------------
.. datasheet.rst   REIF four-phase clock IP datasheet
.. ----------------------------------------------------------------------------

REIF four-phase clock IP
========================

1 Description
-------------

REIF is a supply-regulated ring PLL in SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N = 8 to 12 and delivers four phases at 400 to 600 MHz, 90 degrees apart,
each into 150 fF. The oscillator is a two-stage pseudo-differential ring on four nets
(a, b, c, d) with cross-coupled latch inverters on the diagonals, so a and c, and b and
d, stay complementary and each stage adds 90 degrees beyond its inversion. A
five-transistor regulator holds the ring's rail vreg at the filter node vctrl. The band
is set by a 2-bit coarse code, which enables two, three or four equal segments of every
ring inverter, and by a 5-bit MIM bank on all four nets.

This release contains the analog blocks as schematics and the whole loop closed on
transistors. The control logic (reif_ctrl), the C++ loop model and the drawn ring are
not built yet, so the register map, the start-up timing and the model's figures are not
given here. signoff/pending lists every part and row that is open.

2 Pins
------

The analog top reif_core has the pins below. Digital controls are full-swing CMOS levels
from the logic, active high.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V within 5%, ground
   * - ref
     - input
     - 50 MHz reference, full swing, driven through 50 Ohm
   * - out0 to out3
     - output
     - the four phases, 150 fF each, out1 lags out0 by a quarter period
   * - divout
     - output
     - divided clock (the logic's div_clk), also the detector's feedback
   * - vctrl
     - analog
     - filter node, for test only
   * - hi, lo
     - output
     - window comparators: vctrl above vhi, vctrl below vlo
   * - bias_en, ldo_en, pump_en
     - input
     - enables of the bias, the regulator and the pump
   * - pre1, pre0
     - input
     - filter preset: 00 released, 01 vmid, 10 vlo, 11 vhi
   * - sel3 to sel0
     - input
     - pump current, Icp = (1 + sel) Iunit
   * - coarse1, coarse0
     - input
     - ring segments: 00 two, 01 three, 11 four
   * - band4 to band0
     - input
     - bank code, a higher code is a lower frequency
   * - n3 to n0
     - input
     - divide ratio N, 8 to 12
   * - div_rstb
     - input
     - divider reset, active low, the first output edge comes N clock edges after it rises

3 Blocks
--------

The nine leaf cells are listed below with the figures that their own testbenches gave
on the schematic at tt (1.8 V, 27 C). The benches are in bench/blocks and are run with
bench/blockrun.

.. list-table::
   :header-rows: 1
   :widths: 14 34 10 42

   * - Cell
     - Function
     - MOSFETs
     - Figures at tt (testbench)
   * - reif_bias
     - beta multiplier with start-up, ratiometric V-to-I for the pump unit
     - 22
     - nbias 10.1 uA, Iunit 1.005 uA, Iunit R / VDD within 0.48% over tt, ss and ff
       (reif_bias_op)
   * - reif_pfd
     - receivers and NAND tri-state detector with reset delay
     - 62
     - reset pulse 325 ps (247 ps ff, 422 ps ss), offset at zero pump charge +0.2 ps
       (reif_pfd_reset, reif_pfd_pump)
   * - reif_cp
     - 16-slice current-steering pump with dump buffer
     - 79
     - 11.87 / 12.03 uA up and down at sel 11, mismatch 1.8% or less in the window
       (reif_cp_dc)
   * - reif_lpf
     - R 16 kOhm in series with C1 50 pF, C2 0.6 pF across
     - 0
     - zero at 199 kHz
   * - reif_window
     - ratiometric ladder, two comparators, preset switches
     - 38
     - taps at 8/17, 1/2 and 9/17 of vdd, hysteresis 4.4 mV (reif_window_trip)
   * - reif_ldo
     - 5T OTA with LVT pair, PMOS pass device, 200 pF output
     - 8
     - closed-loop pole 52 MHz at 1.1 mA, PSRR -45.7 dB, 11.6 nV/sqrt(Hz) at 1 MHz
       (reif_ldo_ac)
   * - reif_osc
     - four-net segmented latch ring and 5-bit bank
     - 124
     - 210 MHz to 1.05 GHz over every code and the window, bank LSB 2.2% or less,
       Kvco 2.0 GHz/V at 600 MHz (reif_osc_tune)
   * - reif_buf
     - PMOS-pair level restorer with main and tap outputs
     - 13
     - 258 ps delay, 92 ps edges into 150 fF, 0.64 mW at 600 MHz (reif_buf_tran)
   * - reif_div
     - TSPC 2/3 prescaler and counter, N = 8 to 12
     - 70
     - exact division at 400 to 800 MHz, clock pin 1.6 fF (reif_div_count)

4 Loop
------

The loop values below are the design values. Kvco is the measured gain from vctrl to
the output frequency, which the loop bench reads at its preset point.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Iunit R_filter
     - 16 mV at 1.8 V
     - ratiometric, set by construction
   * - Icp
     - (1 + sel) Iunit
     - sel from N / Kvco
   * - R, C1, C2
     - 16 kOhm, 50 pF, 0.6 pF
     - res_high_po, cap_mim_m3_1
   * - crossover target
     - 2.55 MHz
     - zero at a tenth of it
   * - window vlo, vmid, vhi
     - 8/17, 1/2, 9/17 of vdd
     - 106 mV wide at 1.8 V

The pump setting follows crossover = Icp R Kvco / (2 pi N), so the loop bench sets
1 + sel = 2 pi N f_c / (Kvco Iunit R) from its measured Kvco.

5 Performance
-------------

The figures below come from the schematic, printed by the loop bench (bench/loop.py) in
the sign-off run of .ci/run on a clean clone. At each corner the bench measures its
presets on the transistors, as the calibration would, then runs the whole transistor
loop for 4 us at N = 12 with a 1 ns reference step at 1 us, trap integration and a 33 ps
maximum step. Figures are taken over the last 20 reference cycles. The three corners
ran at once, one thread each.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 24 12

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Unit
   * - Phase error over the last 20 cycles (lock_error_ps)
     - 16.8
     - 57.5
     - 6.1
     - 100 or less
     - ps
   * - Mean phase error, feedback after reference
     - -5.0
     - -55.3
     - +1.0
     - 
     - ps
   * - Reference spur at 600 MHz (spur_dbc)
     - -79.9
     - -65.8
     - -83.7
     - -32 or lower
     - dBc
   * - Supply power, buffers and loads included (power_mw)
     - 5.88
     - 4.65
     - 6.07
     - 18 or less, tt
     - mW
   * - Output edges in 20 cycles
     - 240
     - 240
     - 240
     - exactly 240
     - 
   * - Detector reset pulse (pfd_reset_ps)
     - 323
     - 416
     - 245
     - 150 or more at ff, 1000 or less at ss
     - ps
   * - Pump up current at the preset (icp_up_ua)
     - 6.92
     - 4.73
     - 8.67
     - 
     - uA
   * - Pump down current at the preset (icp_dn_ua)
     - 7.02
     - 4.78
     - 8.83
     - 
     - uA
   * - Kvco at the preset
     - 1842
     - 1954
     - 1611
     - 
     - MHz/V
   * - Preset coarse code
     - 3
     - 3
     - 0
     - 
     - 
   * - Preset bank code
     - 22
     - 0
     - 11
     - 
     - 
   * - Preset icp_sel
     - 6
     - 5
     - 6
     - 
     - 
   * - Preset vctrl
     - 0.900
     - 0.853
     - 0.943
     - 
     - V
   * - Preset runs, wall time
     - 3.7
     - 3.4
     - 3.9
     - 
     - min
   * - Whole-loop run, wall time
     - 10.8
     - 9.1
     - 12.2
     - 20 or less
     - min

The rows lock_typical, lock, reference_spur and power are met at the corners where they
apply, and every whole-loop run finished within the 20 minutes allowed a corner. Range,
band overlap, supply step, stage, phase spacing, the model rows and the logic rows have
no bench yet and are listed in signoff/pending. Spur figures below about -60 dBc are at
the simulation's numerical floor.

6 Verification
--------------

The tests of the measurement code run with make test: 44 known-answer checks of edge
times, phase error, spur, power, the band search and the presets, and 7 checks of the
command-line tool with missing and garbled input. Every block testbench in bench/blocks
was run at tt, and most at ss and ff, as listed in section 3 and in doc/failures.rst.
The crossings of slow and cold or fast and hot at low supply were not run.
