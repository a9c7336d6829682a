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

The control logic reif_ctrl starts the loop from reset. It enables the bias and the
regulator, presets vctrl to the window's midpoint, chooses the coarse code and the upper
three bank bits by counting divided edges against reference edges, measures the
oscillator's gain from two counts with vctrl preset at the window's ends, sets the pump
current from that gain, and releases the loop. While locked it steps the bank one code
when vctrl leaves the window, so the loop follows temperature from -40 to 125 C.

This release contains the analog blocks as schematics, the ring drawn in Magic, the
control logic in SystemVerilog with its place-and-route flow, and the event-driven C++
loop model. signoff/pending lists every part and row that is open.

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
     - divider and detector reset, active low; the first output edge comes N clock
       edges after it rises

The logic reif_ctrl has the ports below besides the controls above, which it drives
(pre[1:0], icp_sel[3:0] to sel3..sel0, coarse[1:0], band[4:0], n[3:0]). It runs on the
reference; only a Gray counter and a reference watchdog run on the divided clock.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - rst_n
     - input
     - asynchronous reset, active low
   * - ref_clk, div_clk
     - input
     - reference and divided clock
   * - hi, lo
     - input
     - window comparators, synchronised in two flip-flops
   * - addr[2:0], wdata[7:0], we
     - input
     - register bus, a write is taken on the rising reference edge
   * - rdata[7:0]
     - output
     - read data of addr
   * - lock, cal_fail
     - output
     - lock detected, calibration failed

3 Register map
--------------

The registers are listed below. Registers accept a write on the first reference edge
after rst_n rises, and the sequencer starts two edges later.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 14 54

   * - Addr
     - Name
     - Access
     - Reset
     - Contents
   * - 0
     - CTRL
     - rw
     - 0x00
     - bit 0 manual: the next start loads COARSE, BAND and ICP_SEL and skips the
       search and gain measurement; bit 1 restart, self-clearing
   * - 1
     - N
     - rw
     - 12
     - divide ratio, 8 to 12. Any other value is refused and reads back unchanged. An
       accepted write drops lock, disables the pump and restarts from the preset to
       vmid.
   * - 2
     - STATUS
     - ro
     - 0x00
     - bit 0 lock, bit 1 cal_fail, bit 2 busy, bit 3 range_end, bits 7:4 sequencer
       state
   * - 3
     - COARSE
     - rw
     - 0, manual 1
     - reads the code in use, writes the manual value (1:0)
   * - 4
     - BAND
     - rw
     - 18, manual 18
     - reads the code in use, writes the manual value (4:0)
   * - 5
     - ICP_SEL
     - rw
     - 6, manual 6
     - reads the value in use, writes the manual value (3:0)
   * - 6
     - GAIN
     - ro
     - 0
     - divided count at vhi minus the count at vlo over 64 reference cycles,
       saturating
   * - 7
     - reserved
     - ro
     - 0
     -

Lock is declared after 128 reference cycles in a row in each of which the divided count
advances by exactly one, so no cycle slip has come in that time. It is dropped on the
first cycle that does not, or 15 divided edges after the reference stops.
icp_sel + 1 = floor(311 / GAIN), clamped to 0 to 15, so the pump rounds toward the
lower current.

range_end is set when tracking sits at band 0 or 31 and its comparator still asks for
a step after the filter and the 100-cycle wait. The loop then has no room left for
drift in that direction. It is cleared by a bank step, a restart, or four cycles with
both comparators quiet. cal_fail means that the loop cannot reach its target: it is
set at such an end-code decision only while lock is not held, and is cleared by the
next bank step or a restart. A loop that holds lock at an end code shows range_end
with cal_fail clear.

4 Start-up timing
-----------------

Every wait is sized from a settling measured in a block run at the slowest of the
sign-off corners and the crossings (ss_cold, ff_hot, sf_cold, fs_hot), on the schematic
and the extracted ring. The table gives each step of a start from reset at N = 12, in
the cycle counts that the logic bench measured on the committed tt table (model).

.. list-table::
   :header-rows: 1
   :widths: 6 22 20 22 30

   * - State
     - Step
     - Outputs
     - Length
     - Sized from
   * - 0
     - reset release
     - all off, pre 01
     - 3 cycles
     - two-flop reset release
   * - 1
     - bias settle
     - bias_en
     - 100 cycles, 2 us
     - orders ldo_en after bias_en. nbias reaches 99% of its current 3.77 us after
       bias_en at sf_cold (reif_bias_enable), inside the cold preset below, measured
       with the supply up before bias_en
   * - 2
     - regulator and ring start
     - ldo_en
     - 16 cycles
     - the extracted ring's start, 117 ns after ldo_en at ss_cold, 120 ns with bias_en
       only 2 us before (reif_osc_enable), measured with the supply up before bias_en
       and vctrl at vmid
   * - 3
     - preset to vmid
     - pre 01
     - until 175 cycles after the bias settle (159 in this state)
     - bench/logic/preset_cold.spice, vctrl within 2 mV of vmid 4.67 us after bias_en
       at ss, measured with the supply up before bias_en, set by the window's
       reference (the vmid tap settles in 4.65 us)
   * - 4
     - coarse choice
     - div_rstb high
     - 2 trials of 40 cycles
     - 8 cycles of settling for the regulator's 22 MHz light-load pole at ss, 32
       counted
   * - 5
     - bank search
     -
     - 3 trials of 40 cycles
     - as above
   * - 6, 7
     - gain at vlo, then at vhi
     - pre 10, then 11
     - 89 cycles each
     - reif_window_preset, vctrl within 2 mV 223 ns after the worst step between taps
       (fs_hot), in a 25-cycle wait, then 64 counted
   * - 8
     - pump setting
     - pre to the release tap
     - up to 17 cycles
     - the preset moves to the tap nearest the lock point that the gain counts predict
   * - 9
     - arm
     - div_rstb low
     - 8 cycles
     -
   * - 10, 11
     - release, lock wait, tracking
     - pre 00, pump_en and div_rstb on one edge
     - 128 cycles with one divided edge each after the pull-in's last slip
     - lock rule

After a power-on the window's reference settles later. At ss and sf, -40 C the ring
then starts only as the preset brings vctrl near vmid, after LDO_START, and the first
coarse trial counts while vctrl is still below vmid. At tt the ring also starts after
LDO_START. No testbench of the project starts from a supply ramp in the product's
order (review-w6-start-sequence in signoff/pending).

In the logic bench run on commit 5795cae (bash bench/logic.sh, on the committed tt, ss
and ff tables), release comes 13.50 to 13.58 us after reset and lock 16.16 to 16.60 us
after reset at N = 8 to 12, against the lock_time stretch row of 20 us. Every release
on those tables is from vmid. Before this sequence, lock came 41.2 to 42.0 us after
reset, most of it in three presets through the 100 pF filter behind a buffer of about
4.2 kOhm. The preset driver is now an amplifier closed around its output switch
(section 5), whose settling is set by its own loop, so the presets between taps take
0.5 us. The gain counts are 64 cycles, and the coarse choice takes two trials.

The ring must start within the 16 cycles (320 ns, LDO_START) that the logic waits after
ldo_en. Without help the four nets rise together to the inverters' trip point, a
symmetric state that the ring leaves only slowly, so reif_osc holds net a at vss until
vreg has settled (section 5.1). From every net at 0 V the enable deck
(bench/blocks/reif_osc_enable.spice, schematic, measured with the supply up before
bias_en and vctrl held at vmid) reaches quadrature 94 to 97 ns after ldo_en at ss,
1.71 V, -40 C and 76 to 80 ns at sf, 1.71 V, -40 C.

5 Blocks
--------

The leaf cells are listed below with the figures that their own testbenches gave on the
schematic at tt (1.8 V, 27 C), unless a corner is named. The benches are in bench/blocks
and are run with bench/blockrun. The window's reference, ladder and comparators are
unchanged since commit 0de8d68 (reif_window_supply and reif_window_start on commit
1926f9d), and its preset driver figures are block runs on commit c075bf6, where taps,
trips and supply moves matched the earlier runs at tt. A corner named without a temperature is at its
own (ss 125 C, ff -40 C).

.. list-table::
   :header-rows: 1
   :widths: 14 34 52

   * - Cell
     - Function
     - Figures (testbench)
   * - reif_bias
     - beta multiplier with start-up and filtered nbias, PTAT V-to-I for the pump unit
     - Iunit 0.98 uA, Iunit R_filter 6.5, 8.0 and 10.2 mV at -40, 27 and 125 C
       (reif_bias_op)
   * - reif_pfd
     - receivers, NAND tri-state detector with reset delay, reset input
     - reset pulse 332 ps (252 ps ff, 432 ps ss), first compare after release equal to
       the normal one (reif_pfd_reset, reif_pfd_release)
   * - reif_cp
     - 16-slice current-steering pump, disabled at the steering
     - within 0.7% of its current 20 ns after en at tt, ss and ff, up/down mismatch
       1.85% or less in the window (reif_cp_enable, reif_cp_dc)
   * - reif_lpf
     - R 8 kOhm in series with C1 100 pF, C2 1.2 pF across
     - zero at 199 kHz
   * - reif_window
     - bandgap reference of about 0.79 V on vertical PNPs (1x and 24x emitters),
       ladder with taps at 13/12, 14/12 and 15/12 of it, two comparators, preset
       driver (a two-stage amplifier closed around its output switch at vctrl)
     - taps 0.8558, 0.9216 and 0.9875 V (reif_window_taps), moving 0.13 to 0.19 mV
       for a 90 mV supply step, hysteresis 1.92 mV at vhi and 2.13 mV at vlo on a
       2 mV/us ramp (reif_window_supply), vmid within 2 mV of its level 2.43 us after
       the bias enable and 3.32 us at ss, 1.71 V, -40 C, with the supply up before
       bias_en (reif_window_start). Every
       preset step between taps within 2 mV in 223 ns or less into the 100 pF filter,
       held level within 0.94 mV of its tap, release glitch 1.32 mV or less, over tt,
       ss, ff and the four crossings (reif_window_preset)
   * - reif_ldo
     - 5T OTA with LVT pair, PMOS pass device, 200 pF output
     - closed-loop pole 63 MHz at 1.6 mA, 59 degrees or more at 2.37 mA at ff
       (reif_ldo_ac)
   * - reif_osc
     - four-net segmented latch ring (latch 0.7) and 5-bit bank, drawn
     - see section 5.1 and section 7 (vco bench)
   * - reif_buf
     - PMOS-pair level restorer with main and tap outputs
     - 262 ps delay, delay sigma 1.14 ps, 39 fF input, four buffers 5.03 mW at
       600 MHz (reif_buf_tran, reif_buf_mismatch)
   * - reif_div
     - TSPC 2/3 prescaler and counter, N = 8 to 12
     - exact division at 400 to 800 MHz (reif_div_count)

5.1 Drawn ring
~~~~~~~~~~~~~~

reif_osc is the one drawn block. layout/reif_osc.tcl draws it in Magic from the kit's
device generators (make layout), and every bench of signoff/reif.toml simulates its
extracted netlist. The ring is four identical slices side by side. Slice X holds the
forward inverter and the latch inverter that drive net X, and the five switches and
31 MIM units of X's bank. The four nets run as a met2 bus of equal tracks, each track
between two vss shields, and every net has the same five taps. The MIM units sit in one
array with a ring of dummy units, both plates of each dummy on vss.

The start hold is placed at the left edge. holdb follows vreg through a 442 kOhm
xhigh_po resistor and a 102 fF MIM capacitor, an inverter makes hold from it, and a
2 um nfet pulls net a to vss while hold is high. Nets b, c and d carry the same nfet,
held off, so every bus track sees one equal load.

Capacitance only is extracted. The loop benches simulate Magic's netlist with the
parallel fingers of each device merged into one device with m the finger count
(make extract, layout/merge_fingers.py), which gave the same ring frequency to 1 ppm in
a ring-alone run at tt and a third of the run time. The drawn ring's own sign-off,
signoff/reif_osc.toml, uses Magic's netlist as written.

The layout figures below come from a run of signoff on signoff/reif_osc.toml for the
layout of commit ab2a162 (DRC, LVS, extraction and ring_quadrature, SIGNOFF PASS) and
from its extracted netlist. The parts of each net's wiring come from the extraction of
commit 32aec5d, whose drawing is the same apart from the start hold. ring_quadrature is
the drawn ring's own row, driven alone at 600 MHz with a buffer pair on each net.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - size
     - 103.38 x 133.46 um (13797 um2)
   * - devices
     - 354 transistor fingers (130 devices merged), 124 bank MIM units and 56
       dummies, and the hold's MIM capacitor and resistor
   * - wiring capacitance, whole cell
     - 2136.9 fF
   * - wiring capacitance of a, b, c, d
     - 88.15, 87.97, 87.73, 87.84 fF, within 0.26% of their mean (estimated before
       at 5 fF)
   * - added by the start hold
     - 3.7 to 3.9 fF a net
   * - wiring of each net, largest parts (32aec5d)
     - bank top plate 26 fF, internal nodes of its inverters 24 fF, bus track 11 fF
   * - ring_quadrature at tt, ss, ff (6 or less)
     - 0.508, 0.949, 0.606 ps

The wiring slows the ring by 15 to 18% at its fastest code. The table below compares
the schematic, with its earlier wire estimates of 5 fF a net (CI run of commit 2b61eb7),
with the extracted ring (CI run of commit 75fe3a0). The fastest and slowest codes are
coarse 3, band 0 at vhi and coarse 0, band 31 at vlo (vco bench), and Kvco is measured
at 600 MHz (N = 12) on the logic's preset by the loop bench. Both runs predate the
bandgap window and the start hold, so vhi and vlo were then 0.954 and 0.848 V.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
     - ff schematic
     - ff extracted
   * - fastest code (MHz)
     - 1062.9
     - 885.5
     - 850.6
     - 718.9
     - 1403.1
     - 1155.6
   * - slowest code (MHz)
     - 247.6
     - 217.9
     - 192.6
     - 172.7
     - 361.4
     - 309.1
   * - Kvco at 600 MHz (MHz/V)
     - 2077.9
     - 1942.9
     - 1852.6
     - 1697.8
     - 1997.4
     - 2027.6

Every row that held on the schematic holds on the extracted ring, so no part of the
ring or its layout was changed for speed. With the bandgap window the closest margins
are those of the band search's fastest code at ss, 1.71 V, -40 C and of the slowest code
at ff, 1.89 V, 125 C (section 7). The layout is shown in doc/plots/reif_osc_layout.png
(make layout-plot).

5.2 Control logic flow
~~~~~~~~~~~~~~~~~~~~~~

reif_ctrl goes through the kit's stock OpenROAD flow on sky130_fd_sc_hd (flow/run.sh,
flow/config.mk, flow/constraint.sdc), from synthesis to detailed routing. Every step
after synthesis times and repairs both the slow library (ss, 100 C, 1.60 V) and the
fast one (ff, -40 C, 1.95 V), with a 5% derate early and late and 0.1 ns of hold margin.
ref_clk is constrained at 20 ns. div_clk is constrained at 5 ns, because during the
band search the ring runs free at N = 8 and its fastest code reaches 1403 MHz at ff on
the schematic, 175 MHz at the counter. Every path between the two clocks (the Gray
sample, the reference tick, the lost-reference flag and the reset release) is bounded
to one divided period with no hold check, and hi and lo are bounded to 2 ns into their
first synchroniser stage. The flow's own `make lvs` fails as installed and is not run,
so the routed logic has no LVS.

The flow bench (python3 bench/flow.py) reads the figures below from the flow's reports.
They come from the CI run of commit 75fe3a0, where the bench took 7.3 minutes beside
the other benches.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - worst setup slack (slow corner; fast 1.802 ns)
     - 0.421 ns
     - 0 or more
   * - worst hold slack (fast corner; slow 0.314 ns)
     - 0.142 ns
     - 0 or more
   * - detailed-router and antenna violations
     - 0 and 0
     - 0
   * - core area
     - 35482.8 um2
     -
   * - cell area (46% of the core)
     - 16281 um2
     -
   * - cells, without fill and tap cells
     - 1740, of which 229 flip-flops
     -
   * - flow run time, two cores, alone
     - 4.5 min
     -

6 Loop
------

The loop values below are the design values. Kvco is measured by the logic from its
two gain counts and by the model from the band table. The window taps are those of
reif_window_taps (schematic) at each corner's own temperature. They are 0.8534, 0.9190
and 0.9847 V at ss and 125 C and 0.8517, 0.9175 and 0.9827 V at ff and -40 C. Over
twelve corner and temperature points vhi stays within 0.9810 to 0.9880 V and vlo
within 0.8502 to 0.8562 V. The window was 106.0 mV wide at tt before the bandgap core.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Iunit R_filter
     - 8.0 mV at 27 C, proportional to T
     - set by construction
   * - Icp
     - (1 + icp_sel) Iunit
     - icp_sel from the gain count
   * - R, C1, C2
     - 8 kOhm, 100 pF, 1.2 pF
     - res_high_po, cap_mim_m3_1
   * - closed-loop bandwidth target
     - 3.2 MHz
     - zero at about a tenth of crossover
   * - window vlo, vmid, vhi
     - 0.8558, 0.9216, 0.9875 V at tt, 131.7 mV wide
     - 13/12, 14/12 and 15/12 of the bandgap reference

7 Performance
-------------

The table gives every row of the specification and the project's ring_start row with
its figure at each corner and its source. The oscillator rows (range_low, range_high,
band_overlap, supply_step and ring_start) are judged at -40 C and 125 C at every process
corner, at the corner's supply, and each of their cells gives the -40 C figure first.
They come from signoff sim runs of the vco bench of commit bc7d301, one at each of the
six points, which took 623 to 816 s each. That commit predates the bandgap window and
the start hold, and the newer figures are given below the table. The model,
loop and logic rows come from a run of .ci/run on a clean clone of commit 62e9f8d. The
loop rows (lock_typical, lock, reference_spur, power and model_agreement) come from the
loop bench's settling runs from reset and its transistor cycles (section 8.1).

The model rows (bandwidth to lock_time) come from signoff sim signoff/reif.toml model
at tt, ss and ff on the cells of commit 1926f9d with the extracted ring of commit
ab2a162, GAIN_K 634. logic_bench and logic_reset come from the logic bench
(bash bench/logic.sh) on commit 1926f9d, where range_bottom_tracking and
range_end_hot_n8 fail. The stage rows and the flow rows come from the
benches of signoff/reif.toml in a run of .ci/run on a clean clone of commit 75fe3a0,
and gave the same figures in the CI runs of 7caae8c and 7ec060a.

Extracted means the drawn reif_osc as extracted (capacitance only) with the other
blocks as schematics. The split's transistor lock run is extracted in this sense, and
its settling run has a fit to the extracted ring's band table in place of the ring,
buffers and divider. The model bench makes its tables by block runs on the extracted
ring at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 13 8 10

   * - Row (figure)
     - tt
     - ss
     - ff
     - Limit
     - Unit
     - Source
   * - range_low (vco.fmin_mhz)
     - 193.6 / 247.0
     - 114.0 / 172.7
     - 309.1 / 363.6
     - 400 or less
     - MHz
     - extracted
   * - range_high (vco.fmax_mhz)
     - 871.9 / 878.9
     - 629.1 / 719.0
     - 1155.6 / 1091.2
     - 600 or more
     - MHz
     - extracted
   * - band_overlap (vco.band_overlap_pct)
     - 1653.1 / 1164.3
     - 1731.4 / 1149.5
     - 1549.2 / 1145.5
     - 33.34 or more
     - %
     - extracted
   * - supply_step (vco.supply_step_pct)
     - 0.765 / 0.109
     - no figure / 0.553
     - 0.535 / 0.078
     - 0.5 or less, missed at tt -40 C, ss 125 C and ff -40 C
     - %
     - extracted
   * - ring_start (vco.start_failures), project row
     - 0 / 0
     - 3 / 0
     - 0 / 0
     - 0, missed at ss -40 C
     - cases
     - extracted
   * - stage_phase (stage.excess_phase_deg)
     - 88.60
     - 88.87
     - 88.46
     - 80 to 100
     - deg
     - extracted
   * - stage_prediction (stage.prediction_error_pct)
     - 1.58
     - 1.28
     - 1.74
     - 10 or less
     - %
     - extracted
   * - phase_spacing (spacing.error_ps), four spacings, ten samples
     - 7.49
     -
     -
     - 6 or less, missed
     - ps
     - extracted
   * - bandwidth (model.bandwidth_mhz), every N and both temperature ends
     - 2.51 to 3.79
     - 2.43 to 4.26
     - 2.46 to 4.05
     - 2 to 5
     - MHz
     - model
   * - peaking (model.peaking_db)
     - 0.64
     - 0.56
     - 0.87
     - 1.5 or less
     - dB
     - model
   * - jitter (model.jitter_ps), estimate
     - 8.48
     - 8.03
     - 8.52
     - 12 or less
     - ps
     - model
   * - bank_lsb (model.bank_lsb_pct), every code
     - 2.22
     - 2.40
     - 2.01
     - 3 or less
     - %
     - model
   * - ramp_slips, ramp_unlocks (model)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0
     -
     - model
   * - bank_step_error (model.bank_step_error_ns)
     - 1.59
     - 1.52
     - 1.54
     - 3 or less
     - ns
     - model
   * - lock_time (model.lock_time_us), stretch, worst N
     - 16.58
     - 16.22
     - 16.52
     - 20 or less
     - us
     - model
   * - lock_typical, lock (loop.lock_error_ps)
     - 9.09
     - 17.83
     - 3.52
     - 100 or less
     - ps
     - settling run from reset
   * - reference_spur (loop.spur_dbc)
     - -66.6
     - -70.3
     - -62.8
     - -32 or lower
     - dBc
     - transistor lock run, from 8 transistor cycles that had not settled
   * - power (loop.power_mw)
     - 7.98
     - 
     - 
     - 18 or less, tt
     - mW
     - transistor lock run
   * - model_agreement (loop.model_error_pct), pull-in / step
     - 17.5 / 4.1
     - 16.1 / 7.9
     - 10.8 / 3.4
     - 20 or less
     - %
     - model against the settling run from reset
   * - logic_bench (logic.failures)
     - 0
     -
     -
     - 0
     - checks
     - model and logic
   * - logic_reset (logic.unknown_outputs)
     - 0
     -
     -
     - 0
     - outputs
     - logic
   * - logic_setup_slack (flow.setup_slack_ns)
     - 1.137
     -
     -
     - 0 or more
     - ns
     - flow
   * - logic_hold_slack (flow.hold_slack_ns)
     - 0.104
     -
     -
     - 0 or more
     - ns
     - flow
   * - logic_route_violations (flow.route_violations)
     - 0
     -
     -
     - 0
     - violations
     - flow

With the bandgap window the range ends that matter are the band search's fastest code
at the cold slow corners and the slowest code at the hot fast ones. At ss, 1.71 V,
-40 C the search's fastest code (coarse 3, band 2) reaches 653.2 MHz at vhi
(search_margin_pct 8.86), and at ff, 1.89 V, 125 C the slowest code reaches 358.6 MHz at
vlo (bottom_margin_pct 10.35). supply_step is 0.884% at ss, -40 C and 0.4865% at ff,
125 C. These figures come from signoff sim runs of the vco bench on the extraction of
commit ef2a7bf, which has the start hold in the schematic but not drawn. On the same
extraction the crossings (make crossing-vco) gave search_margin_pct 9.13 at sf_cold
and bottom_margin_pct 11.32 at ff_hot, and supply_step 0.790% at sf_cold, 0.630% at
fs_hot and 0.689% at ff_hot. supply_step stays open. At ff, 1.89 V, -40 C the vco bench
of commit 16377c0, which holds the ring nets through a switch in place of .ic and takes
the window's levels from a deck of its own (doc/failures.rst section 1), gave range_low
308.4 MHz, range_high 1222.2 MHz, band_overlap 1863.4%, supply_step 0.530% and no
start failure on the extraction of ab2a162 (signoff sim, 803 s), and the same figures in
the run of .ci/run on a clean clone of commit 00e0a35; the README gives all six points
from that run.

The ring_start cell at ss, -40 C (3 cases) is that of the ring before the start hold,
whose three starts from the regulator's ramp stayed near the inverters' trip point. The
start hold and its enable deck are described in sections 4 and 5.1. The vco bench's
start cases on the extraction with the start hold drawn (ab2a162) are not given here.

phase_spacing is measured as four spacings (out0 to out1, out1 to out2, out2 to out3
and out3 to the next out0) against a quarter period, worst over every sample. For the
present ring the 7.49 ps comes from the positions of the CI run of commit 7ec060a,
taken as four spacings, and the bench has not been rerun on the ring with the start
hold. A ring resized for phase spacing (attempt 3) was drawn and gave 6.50 ps worst of
nine samples at tt, the tenth having run past the bench's 15-minute time-out. It was not
taken, because it would still miss 6 ps and its slowest code, coarse 0 and band 31 at
ff, 1.71 V, 125 C, rose to 472.6 MHz at 0.873 V, so range_low would miss.

The split's figures carry the caveats of section 8.1. Its spur figures come from 8
transistor cycles that had not settled, and its model_agreement checks the other blocks
and the logic, not the ring.

The jitter estimate is shared by source below (model estimate, the model bench runs of
the model rows above, with noise tables from the extracted ring of ab2a162 and the other
blocks' schematics). ngspice has no periodic noise analysis, so the ring's sensitivity
comes from 32 charge kicks in one transient and every source's noise from .noise of the
schematic, shaped by the loop in the model.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - tt
     - ss
     - ff
     - Unit
   * - Pump
     - 1.19
     - 1.53
     - 1.02
     - ps
   * - Filter resistor
     - 4.83
     - 5.18
     - 4.46
     - ps
   * - Regulator
     - 3.14
     - 3.38
     - 2.95
     - ps
   * - Bias through the regulator
     - 4.52
     - 3.16
     - 5.57
     - ps
   * - Ring
     - 1.13
     - 1.37
     - 1.09
     - ps
   * - Total
     - 7.50
     - 7.24
     - 7.86
     - ps

7.1 Output edges
~~~~~~~~~~~~~~~~

The spacing bench also measures the falling edges, which set the sub-converters' track
time. Each output's duty cycle is its time at or above vdd/2, from its rising edge to the
next falling edge, over the period, averaged over the same 16 cycles as the rising
spacings (duty_out0_pct to duty_out3_pct, worst distance from 50% as duty_error_pct). The
falling-edge spacings take the same four pairs as the rising ones, each against a quarter
of the period between out0's falling edges (fall_spacing_NAME_ps, worst as
fall_error_ps). No limit applies. Over the ten samples at tt the duty cycles lay between
52.5% and 53.3%, duty_error_pct was 3.29% at most and fall_error_ps 9.30 ps at most
(signoff sim of the spacing bench on commit 97ed083, extracted ring).

8 Loop model
------------

The model is C++17 in model/, with reif_ctrl Verilated from rtl/reif_ctrl.sv. Events
are reference edges, divided edges and detector reset ends. The filter, the regulator
and the ring's phase are advanced in closed form between events, pump charge arrives as
packets with the measured reset overlap and the measured charge at zero phase error,
and the window comparators trip at their measured points with their hysteresis. The
tables come from block runs at -40 C, the corner's temperature and 125 C
(bench/tables.py, bench/jitter.py) and are interpolated over temperature.

`make all` builds build/reif_model and generates the Verilated logic under
build/verilated. The commands are:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Output
   * - reif_model figures TABLE [--psd FILE]
     - every model row, about 25 s a corner
   * - reif_model startup TABLE --ratio N
     - the logic's presets and lock time
   * - reif_model step TABLE --ratio N --coarse C --band B --icp-sel S --vctrl V
       [--plate V] --step-s S --step-at-s T --stop-s T --trace FILE
       [--vctrl-trace FILE --before-s T]
     - phase error a reference edge from a release at the given codes, vctrl and C1
       plate, with a reference phase step, and vctrl T before each reference edge
   * - reif_model gain TABLE --ratio N
     - bandwidth against icp_sel, and GAIN_K for 3.2 MHz

The settling run of the loop bench carries reif_ctrl in d_cosim in auto mode with the
product's waits, so the model's start-up and the transistor blocks' start-up can be set
side by side. In the runs of section 8.1 lock asserted 16.15 to 16.17 us after reset,
against 16.20 to 16.24 us from reif_model startup on the same corner tables.

8.1 Loop bench runs
~~~~~~~~~~~~~~~~~~~

The loop bench (bench/pll.py loop) runs the specification's two-run split
(bench/split.py) at tt, ss and ff. The whole loop on transistors from the product's
release would take longer than the specification's 30 minutes a corner: it took 24.6 to
42.8 min for 7 us from the lock point, and a start from reset needs about 21 us. make
loop runs the whole loop at tt in manual mode, released from vmid with its waits cut;
it is outside CI and was not run on this sequence.

The settling run puts one stand-in, reif_ring_div_fit, in place of the ring, the
buffers and the divider. Its state is the divided phase, which it advances as a
two-integrator oscillator at f_ring/N, with f_ring from fits to the corner's band table
and N from the n bits. The first divided edge after the release is placed from a short
transistor run of reif_div, and the ring current drawn from vreg comes from the table.
Every other block is on transistors. reif_ctrl starts from reset in auto mode and drives
bias_en, ldo_en, pre, the codes, pump_en and div_rstb, so the bias start, the window's
presets into the 100 pF filter, the search, the gain counts and the release all run on
the transistor blocks. The reference steps 1 ns late 2.56 us after the model's lock
time, midway between reference edges, and the run stops 4.86 us later, with a 200 ps
step cap and trtol 1. The run fails unless lock asserts before the step and holds.

The model is compared with the settling run from the codes, vctrl and C1 plate at the
release. Over the pull-in, vctrl 1 ns before each reference edge is compared from the
release to lock, as a share of the frequency step: the filter's charge level at the
release ((C1 plate + C2 vctrl) / (C1 + C2)) less vctrl at lock. The preset moves vctrl
to the release tap 0.4 us before the release, and the plate lags behind 8 kOhm (0.948 V
against 0.9185 V at ss), so vctrl jumps toward the plate at the release. After the step
the phase errors are compared as a share of the step. model_error_pct is the worse of
the two.

Ten reference cycles then run on transistors alone, the extracted ring included, from
the settling run's end state. vctrl is trimmed first so that the transistor ring runs
at its own 600 MHz within 3e-4. Four runs follow: an alignment run, the reference
100 ps late, the reference 100 ps early, and the reference on time (the lock run). Spur
and power are taken over the last 8 cycles of the lock run.

The table gives the figures of the CI run of commit 62e9f8d.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - release after reset, tap
     - 13.53 us, vmid
     - 13.55 us, vmid
     - 13.53 us, vmid
   * - vctrl and C1 plate at the release (V)
     - 0.9212, 0.9536
     - 0.9185, 0.9480
     - 0.9169, 0.9479
   * - lock asserted after reset (us)
     - 16.15
     - 16.17
     - 16.15
   * - lock_error_ps (ps)
     - 9.09
     - 17.83
     - 3.52
   * - model_error_pct, pull-in (%)
     - 17.54
     - 16.13
     - 10.79
   * - model_error_pct, step (%)
     - 4.09
     - 7.94
     - 3.39
   * - spur_dbc, transistor lock run, from 8 transistor cycles that had not settled (dBc)
     - -66.60
     - -70.28
     - -62.82
   * - power_mw, transistor lock run (mW)
     - 7.98
     - 7.37
     - 9.60
   * - start trims of the transistor cycles
     - 2
     - 3
     - 3
   * - settling run, transistor runs (min)
     - 13.5, 6.9
     - 13.1, 6.5
     - 14.7, 8.9
   * - whole bench (min)
     - 34
     - 34
     - 39

The whole bench ran with the other benches of the CI run on the machine. It is over the
30 minutes a corner that the specification allows the whole loop, with the settling
run from reset about 14 minutes of it.

The following caveats apply:

* The pull-in figure samples vctrl inside a pump pulse whenever the divided edge leads,
  so part of it is the pump's ripple, which the model spreads differently. The phase
  errors of model and settling run agree within 0.12 ns over the same 0.26 us at tt.
  The C1 plate would be the better state to compare (loop-pullin-ripple).
* The split's spur comes from the last 8 of ten transistor cycles, which start from an
  imposed state and have not settled. It is not a bound and can understate the spur of
  a settled loop. No settled run of the loop on transistors is among the project's
  testbenches (review-w12-settled-cycles in signoff/pending).
* model_error_pct compares the model with a settling run whose ring is the model's own
  table fit, so it checks the other blocks and the logic, not the ring.
* The settling run's lock error leaves out the ring's and the divider's own coupling.

9 Verification
--------------

make test runs the known-answer tests of the measurement code, the model, the jitter
estimate, the band-run, ring, stage, spacing and loop-log measurements, the finger
merge of the extracted ring, the flow bench's report reading, the logic in d_cosim
against its lock time, the Icarus reset test and its planted bug, and the logic
bench's input checks. For the loop bench it tests the reading of the logic's state and
the choice of run, and for the split its measurements, table fit, start trim and
stand-in.

In CI the benches of signoff/reif.toml run at tt, ss and ff. The vco bench runs at
-40 C and 125 C at each of them, six points in all, and gives the band rows and
ring_start at every point. The loop bench runs the two-run split at tt, ss and ff,
its settling run from reset (section 8.1). The spacing bench runs ten mismatch samples, and the
flow bench runs once. signoff/reif_osc.toml runs DRC, LVS, extraction and
ring_quadrature on the drawn ring. Four planted faults are run by signoff: the tracking
direction in reif_ctrl, the filter resistor's length, a miscounted bank capacitor (drawn
and in the schematic) and a bank landed on the wrong net in the layout. The tracking fault
is judged on a named check of the logic bench. The filter-resistor fault is judged by
bench/filter_check.py, which runs reif_lpf at tt, puts the fitted R, C1 and C2 into the
committed tt table and fails when the model's bandwidth moves more than 5% at any of its
15 points (0.935 to 1.240 MHz with the fault, 2.404 to 4.103 MHz without). The band-4
fault is judged by bench/bank_check.py, which runs bank codes 0, 15, 16 and 31 on the
extracted ring at tt and fails when the bank is out of order or the top carry is 1 LSB
or more from the mean step (+0.67 LSB without the fault). The three fault runs took
1 min 39 s together (signoff run --only faults on commit 53bd4e7). Outside CI, make crossings runs the shortest testbench of every
block at four more corners (slow and cold, fast and hot at low supply, and typical
transistors with high and with low passives). doc/crossings.rst gives every figure and
the misses, which stay open in signoff/pending. The model and loop benches were not run
at the crossings.

A run of .ci/run on a clean clone of commit 62e9f8d, with an empty HOME, took 91
minutes: 10 for the build, the layout and make test, 46 for the benches, and the rest
for the three fault reruns. Each gave its figure as in sections 7 and 8.1. The loop
bench took 34, 34 and 39 min at tt, ss and ff, and the model bench 24 to 26 min with
its bank sweep. reif ended SIGNOFF OPEN, with supply_step and phase_spacing failing
and on the pending list, and every fault caught. reif_osc ended SIGNOFF PASS.
