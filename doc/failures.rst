.. ----------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ----------------------------------------------------------------------------

REIF design failures
====================

Each failure met while designing the first loop is listed with its cause and its
fix. Every figure here comes from the schematic. Block failures were found in the block
testbenches under bench/blocks at the typical corner unless a corner is named. Loop
failures were found with bench/swap, which runs the loop bench with chosen blocks as
behavioural stand-ins.

1 Oscillator (reif_osc)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ring reached only 367 MHz at band 0.
     - Enable devices at the output side and no wider than the inputs made a slow
       two-high stack at 0.9 V.
     - Enable devices moved to the rails, three times (nfet) and five times (pfet) the
       input width.
   * - At a latch ratio of 0.35 the ring fell from quadrature into the static state
       (a and c low, b and d high). At 0.5 a static state set by .ic held.
     - A weak latch cannot pull a net away from its forward inverter, so the loop of
       four inverters keeps its static state.
     - Latch ratio 0.9. Every ratio from 0.55 to 1.0 left both static states.
   * - With the forward chain a to b to c to d, b led a by 90 degrees.
     - An inverting stage with a quarter-period delay lags by 270 degrees.
     - The forward chain runs a to d to c to b, so b lags a as the phase order requires.
   * - At twice the minimum length the ring was 22% slower.
     - Little overdrive at 0.9 V on nfet_01v8_lvt.
     - Input nfets at minimum length. The pfets are at their 0.35 um minimum.

2 Buffer (reif_buf)
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - An LVT NMOS cross-coupled level shifter switched only near the top of the input
       swing, with up to 150 ps between rise and fall delay and about 5 ps of delay
       sigma.
     - The LVT input is almost off at the 0.45 V crossing of the ring nets.
     - A PMOS differential pair that switches at the crossing of inp and inn.
   * - The first mirror-load comparator had 3.3 to 4.6 ps of delay sigma.
     - Its internal node swung slowly, so the mirror and first inverter dominated.
     - Pair at minimum length, a wider tail and a lighter first inverter (2.0 ps).

3 Regulator (reif_ldo)
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Supply rejection of 36 to 40 dB with an LVT pass device at 0.35 um.
     - Output conductance of the short pass device.
     - Pass device at 0.5 um.
   * - A resistor-loaded OTA with a larger resistor gave 28 to 51 degrees of phase
       margin and up to 6 dB of peaking.
     - The pass-gate pole came down towards the loop crossover.
     - A 200 uA tail, 19 kOhm and a 200 pF output capacitor.

4 Pump, detector, divider, window and bias
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - reif_cp with equal-width steering switches put 0.5 fC on out at each edge.
     - At 0.9 V the NMOS switch is strongly on and the PMOS barely on.
     - PMOS switches 2.5 times the NMOS width.
   * - reif_cp dump buffer had 8 mV of offset.
     - Mirror length 0.5 um.
     - Mirror length 1 um (2 mV).
   * - A reif_cp transient stopped with "Timestep too small" at a 20 ps maximum step.
     - Sharp up and down edges on the steering switches.
     - Block benches at a 10 ps step. The whole loop at a 33 ps step ran through at tt
       and ss.
   * - reif_pfd reset pulse of 620 ps at tt, near the 1 ns limit at ss.
     - First reset delay stage too weak (0.5/0.5 um).
     - A minimum-length stage, 318 ps at tt, 414 ps at ss and 253 ps at ff.
   * - reif_pfd output pairs skewed by 24 ps, and by -8 to +10 ps at ss.
     - The output inverter lagged the pass gate, and its p/n ratio of 3 put its
       threshold above mid-rail at 1.71 V.
     - Wider inverter, p/n ratio 2.5 and a trimmed pass gate, within 4 ps at every corner.
   * - Second-cut reif_pfd with a plain inverter for up and two inverters for upb: up
       led upb by 50 ps (67 ps at ss), an offset of +35 ps at ss against the pump.
     - One inverter stage of delay between the pair.
     - A pass gate ahead of the up inverter stands in for the extra stage.
   * - A weak cross-coupled pair between up and upb left 20 ps of skew and slowed the up
       edges to 60 ps.
     - The pair fought the drivers instead of aligning them.
     - Dropped, which also saved eight devices.
   * - reif_pfd receivers at n 3 um, p 9 um put the zero of the up-dn width at +20 ps
       (tt) and +31 ps (ss) with the 300 ps reference edge.
     - The high threshold made the slow reference edge late against the sharp feedback
       edge.
     - Receivers at n 6 um, p 6 um, about 15 ps earlier.
   * - A minimum-size NOR reset gave 340 ps at ff and 642 ps at ss, and moved the ss
       offset to +19 ps.
     - Weak pull-up and a slow inverter.
     - NOR pull-up of 0.8 um and an inverter pull-down of 0.65 um (247 ps at ff, 422 ps
       at ss).
   * - reif_div: x1 took 650 ps to rise at 800 MHz.
     - Five stacked 0.84 um PMOS.
     - Stack widened to 1.68 um.
   * - reif_div: count0b dipped 0.5 V when it stayed high across a clock edge.
     - Charge sharing in the standard TSPC device order.
     - Clock device at the top of the evaluate stack in the counter flops.
   * - reif_div fails at 10 MHz at ss (N = 8).
     - The dynamic node y1 leaks during a 50 ns clock phase at 125 C.
     - Not fixed. The divider is dynamic by choice and works from 20 MHz up.
   * - reif_window hysteresis of 9.6 mV.
     - Hysteresis device too strong against the load.
     - A 1/20 copy of the load (3.4 to 4.7 mV).
   * - reif_window presets take 5.6 to 6.8 us at tt to settle within 2 mV.
     - The ladder's Thevenin resistance (about 10 kOhm) with the 50 pF filter.
     - Not fixed. A 90 uA ladder still took 4.3 to 5.5 us; the sequencer's settle time
       must allow for it.
   * - reif_bias stayed at zero current without its start-up device.
     - The zero-current state of a beta multiplier is stable.
     - Weak long pull-up and a sense device that releases it.

5 Closing the loop
------------------

The loop was first closed with every block as a behavioural stand-in (bench/behavioural),
then one block at a time was replaced by its transistors, in the order filter, bias,
regulator, window, buffers, pump, detector, oscillator and divider. Each step ran the
loop bench at tt with bench/swap. The lock error after each step is given below, then
the failures met on the way.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Transistor blocks
     - lock_error_ps
     - spur_dbc
     - loop minutes
   * - none
     - 22.2
     - -73.9
     - 1.8
   * - filter
     - 17.7
     - -77.9
     - 1.7
   * - + bias
     - 16.8
     - -74.1
     - 3.5
   * - + regulator
     - 25.0
     - -70.1
     - 4.2
   * - + window
     - 24.1
     - -76.0
     - 7.2
   * - + buffers
     - 21.5
     - -75.4
     - 11.2
   * - + pump
     - 30.6
     - -82.4
     - 18.2
   * - + detector (first cut)
     - 107.5
     - -76.9
     - 23.3
   * - + oscillator (first-cut detector)
     - 72.7
     - -68.0
     - 33.1
   * - every block (first-cut detector)
     - 40.3
     - -78.3
     - 20.8
   * - every block (second-cut detector, CI run)
     - 16.8
     - -79.9
     - 10.8

Loop minutes are wall time on a machine running five to eight simulations at once, and
three for the CI run. Every step before the CI run used the default trtol of 7 and no
rshunt (see the last two failures below).
The XSPICE stand-ins of the detector and divider force short time steps around their
events, so the mixed steps ran slower than the whole transistor loop.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With every block behavioural, vctrl jumped to 1.1 V before lock and the phase
       error took 3 us to settle.
     - The pump ran while the divider was held in reset, so three reference edges gave
       one long up pulse.
     - The bench enables the pump when it releases the divider, as the sequencer does.
   * - With the transistor pump, the preset run stopped with "Timestep too small" in the
       pump's tail source.
     - The XSPICE stand-in of the detector shared one circuit with the transistor pump,
       and its event breakpoints drove the step below the pump's convergence limit.
     - Separate detector and pump runs in the loop bench.
   * - At ff the band runs stopped in the second operating point, after gmin and source
       stepping had failed, and the transient operating point did not finish in 15
       minutes.
     - The divider's dynamic nodes and the internal nodes of the ring's disabled segments
       have no DC path, so the matrix is singular without stepping.
     - The loop bench sets rshunt=1e12 (1 pS from every node), after which dynamic gmin
       stepping converges at once. The leak on vctrl is about 1 pA against a 1 uA pump
       unit.
   * - With the first-cut detector the loop locked 104 ps late, over the 100 ps lock
       limit.
     - The detector made upb and dnb through pass gates with slow late edges, so each
       steering switch pair conducted for a different time and the pump lost 1.3 fC a
       cycle on the up side. With ideal aligned pulses the same pump lost 0.1 fC.
     - Inverter-driven output pairs with a pass gate ahead of the true output, and equal
       receivers. The offset at zero pump charge fell from +101 to +0.2 ps at tt
       (bench/blocks/reif_pfd_pump.spice).
   * - The whole-loop run took 22.2 minutes at ff in CI, over the 20 minutes allowed a
       corner.
     - About 11,000 time points and 52,000 iterations a 250 ns at ff, with device loading
       taking three quarters of the time. The 33 ps step cap is needed for 50 steps a
       cycle.
     - trtol=15 with device bypass cut the run by 30%, but moved the tt lock error from
       14.5 to 66.5 ps and the spur from -85.6 to -61.3 dBc, so bypass was dropped.
       trtol=15 alone gave 15.3 ps at tt and 6.1 ps at ff (against 14.5 and 6.0) and cut
       the iterations by about 15%, so the loop bench uses it. The spur moved from -85.6 to
       -76.9 dBc at tt and from -69.4 to -83.7 dBc at ff, so spur figures below about
       -60 dBc are at the simulation's numerical floor. With trtol=15 and the three
       corners running at once, the CI run took 10.8, 9.1 and 12.2 minutes at tt, ss and
       ff. Part of that gain is the lighter load on the machine.
