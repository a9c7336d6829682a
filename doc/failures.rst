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
   * - The ring reached 700 MHz at ss at its fastest code and vhi, short of the 750 MHz
       that leaves room for the drawn ring's wiring.
     - The latch at 0.9 of the forward width fought every transition.
     - Latch at 0.7, which still leaves both static states within 10 ns with 1 mV on
       one net at tt, ss and ff. 850.6 MHz at ss (vco bench).
   * - The larger buffer input pair cost 15% of fmax at ss.
     - About 100 fF more on each ring net against the ring's drive.
     - Enable stacks at six (nfet) and ten (pfet) times the input width, 12% faster.
   * - One bank LSB was 2.98% of frequency at ss (coarse 0, band 0).
     - Less fixed capacitance on the nets after the latch change.
     - Bank unit 1.8 um, 2.3% at ss.
   * - The vco bench's start run from a static state at ff found no operating point.
     - The high nets were set above the regulated rail.
     - The static states start at 0.8 of vctrl, with 1 mV on one net.
   * - supply_step is 0.86%, 0.56% and 0.95% at tt, ss and ff (vco bench), over the
       0.5% row.
     - The ring frequency moves against vreg: the buffer input pair's tail follows vdd,
       and its gate capacitance on the ring nets with it. With the buffers on a fixed
       supply the ss down-step gives -0.26%.
     - Open. A tail fed from pbias with the 18/0.3 pair stayed in triode and gave 0.85%
       at ss in a ring-and-buffer deck. A tail gate from a local diode chain fed by a
       pbias copy, with a 36/0.15 pair, gave 0.23% at ss (vco bench), but the buffer's
       delay sigma rose from 1.14 to 8.60 ps, from the chain's own mismatch, and the
       spacing bench gave 16.0 and 17.2 ps on its first two samples, so it was not
       taken. Attempt 3, on the extracted ring: one diode in reif_core set all four
       tails (an 8:1 copy, 240 uA at tt, 160 um2 tails). supply_step fell to 0.316% at
       ss and 0.159% at ff (vco bench), but the buffer's delay sigma rose from 1.08 to
       1.47 ps, and every start run at ss needed a transient operating point, so it was
       not taken. With vreg held, a ring-and-buffer deck showed the cause more exactly:
       while inp is high the pair's tail has no current path, node s rises to vdd and
       the charge on xpa's gate follows vdd (+0.82 and -0.64% for a 90 mV step at ss;
       0.003% with the tail and the pair's well on a fixed supply). Attempt 4, on the
       extracted ring: an LVT device from o to inp in each buffer, whose charge cancels
       the pair's. supply_step is 0.884% at ss, -40 C and 0.487% at ff, 1.89 V, 125 C
       (vco bench), 0.790% at sf_cold, 0.689% at ff_hot and 0.630% at fs_hot (make
       crossing-vco), but 0.525% at tt, 125 C (0.109% before). It was then taken out
       again, because with it the vco bench's probe found no operating point at ff,
       1.89 V, -40 C (every stepping method failed). Without it the row gives 0.966% at
       ss, -40 C and 0.119% at ff, 125 C (vco bench, cells of 9d42588).
       bench/blocks/reif_osc_step.spice then gave each path its own
       supply at ss cold: with vreg held the step moves the ring -0.96 and +1.28%
       (extracted), the regulator alone +0.33 and -0.36% (vreg moves 0.6 to 0.85 mV, in
       the direction that helps), and the code levels 0.03%. So the buffers set the row,
       and the device cancels too little at ss cold (-0.90 and +1.18% with vreg held) and
       too much at ff hot (+0.29 and -0.31%), measured with the device in. A wider device, a regular-Vt canceller, a
       tail from 4 to 128 um and a wider pair each moved one corner past 0.5% while
       mending the other (deck runs, none taken). Attempt 5 changed the buffer's
       structure (section 2): the ring nets see only two skewed LVT inverters on vreg,
       ahead of a small PMOS comparator on vdd. With vreg held the step then moves the
       ring +0.04 and +0.02% at ss_cold (reif_osc_step, extracted ring), and the vco
       bench gave supply_step 0.277, 0.337, 0.435, 0.447 and 0.219% at tt -40 C,
       tt 125 C, ss -40 C, ss 125 C and ff -40 C (signoff sim on the cells of ed1e1db,
       extracted ring). At ff, 125 C and at fs_hot its band sweep stopped with
       "Timestep too small" at the last bank switch, which the old cell passes in the
       same deck, and at the crossings supply_step was 0.922% at sf_cold and 0.520% at
       ff_hot. The cell was not taken, and the row stays open.
   * - The spacing row missed by 2.2 ps with the resized buffer (8.18 ps worst of ten
       samples at tt).
     - The ring's own mismatch, about 2.4 ps a phase against a 0.9 ps budget. With the
       buffers' mismatch off the worst was 8.63 ps.
     - Open (``reif-osc-mismatch``). Attempt 1: with mismatch turned off device by device
       (mult set very large, which the kit's models use only in the mismatch term) the
       ring's nfet inputs carried about four times the variance of its pfet inputs, and
       the buffers, enables, regulator and bias about 1.6 ps r.m.s. Every ring device and
       the bank were then doubled, with the nfet inputs at L 0.3 (four times their area).
       The schematic's worst of ten went from 8.16 to 4.26 ps, but fmax at ss at the
       fastest code fell 17.7% (861.6 to 709.3 MHz in a vco-bench sweep of coarse 3),
       which after the extraction's loss would leave range_high under 600 MHz, and the
       ring drew 2.35 against 1.13 mA at 600 MHz. Not taken. A variant at three times the
       width with nfet inputs at L 0.2 was worse on spacing, speed and power.
       A 20 mV threshold step on one device at a time (tt, coarse 1, band 9), weighted by
       the kit's mismatch sigma, gave 4.1 ps r.m.s. a phase from the ring and 1.7 ps from
       the buffers. The forward nfet inputs carry 84% of the ring's variance, the forward
       pfet inputs 10% and the latch 6%, and the sensitivity does not fall with width
       (0.64 ps/mV at 12 um, 0.63 at 24 um), so only area helps. Attempt 2: forward and
       latch nfet inputs and their enables at twice the width, L 0.15. Worst of ten 6.10
       ps, fmax at ss 838.4 MHz (-2.7%), 1.44 mA at 600 MHz (spacing and vco benches,
       schematic). Not taken, still over 6 ps. Attempt 3: forward nfets at 2.5 and pfets
       at 1.25 times their width, latch nfets at twice and pfets at 1.25 times, bank unit
       2.28 um with its switches 1.6 times wider for the same RC. Worst of ten 5.52 ps,
       fmax at ss 882.3 MHz, 1.68 mA at 600 MHz at tt, supply_step 0.578% at ss and
       0.484% at ff, bank step 2.42% at ss (schematic). It meets the row on the
       schematic, but the drawn ring was not redrawn, and the sign-off judges the
       extracted ring, so it is not taken yet. A larger version (pfets at 1.5 times, bank
       twice) gave 5.03 ps but drew 2.27 mA at ss, where the regulator loses regulation
       on the 90 mV down-step above about 2 mA, and supply_step rose to 1.50%. Next: draw
       attempt 3 and check supply_step at ss on the extracted ring, whose wiring adds
       current.

   * - With the oscillator rows judged at -40 C at every corner, the vco bench stopped
       at ss, 1.71 V, -40 C on the extracted ring after its probe ("2 edges, 3 needed"),
       so no row was measured there.
     - At coarse 0, band 31 and vlo the ring runs at 114 MHz (8.77 ns), and the probe's
       18 ns after its 10 ns settle holds two edges. The sweep then failed the same way
       at coarse 0, band 16, where the first period after all five bank bits switch runs
       2.9% long.
     - A probe case with too few edges runs again for 3.5 of the periods it showed, and
       the sweep skips 1.1 periods after each bank switch before a 3.2-period window.
       The bench takes 12.4 min there (signoff sim, commit bc7d301).
   * - At the same point the bench stopped again on the supply step, because the
       search's code for 600 MHz (coarse 3, band 2) spans 352.1 to 598.4 MHz.
     - The window tops out below 600 MHz on every code the search can choose there.
     - The bench prints the band figures, says on stderr that the supply step was not
       judged and why, and leaves supply_step_pct unprinted, so that sign-off marks the
       row not measured. The range itself is open in signoff/pending
       (crossing-ss-cold-search).
   * - A start case that missed quadrature ended the vco bench, which voided the band
       rows at that point. At ss and -40 C the three starts from the regulator's ramp
       miss, so band_overlap could not be judged there, and the band-4 planted fault
       had no passing row to turn.
     - The start checks had no row of their own.
     - The bench prints start_failures and goes on, and signoff/reif.toml judges it on
       a project row, ring_start (at most 0 cases, at -40 and 125 C at every corner),
       open at ss and -40 C.

   * - At ss, 1.71 V, -40 C the fastest code the band search can choose (coarse 3,
       band 2) reached 598.4 MHz at vhi, and at sf, 1.71 V, -40 C the same code reached
       465.3 MHz at vhi (vco bench, extracted ring, make crossing-vco), so 600 MHz lay
       above the window where the ring is slowest.
     - Near threshold the ring is slower cold than hot, and the window's taps moved with
       process, because its reference rested on MOS thresholds (vhi 0.904 V at sf cold,
       0.958 V at ss cold, 0.998 V at fs hot). The drawn ring loses about 20% to its
       wiring at ss cold.
     - A bandgap window (section 4) with vhi 0.981 to 0.988 V at every crossing. The
       search's fastest code then reaches 653.2 MHz at ss cold (search_margin_pct
       8.86) and 654.8 MHz at sf cold (9.13), and the slowest code 358.6 MHz at vlo at
       ff, 125 C (bottom_margin_pct 10.35); vco bench on the extraction of
       layout/reif_osc.tcl of ef2a7bf.
   * - Attempt 4 on phase_spacing: attempt 3 drawn (forward nfets 2.5 times, pfets 1.25
       times, latch nfets twice, pfets 1.25 times, bank unit 2.28 um). The extracted
       ring lost range at the bottom: coarse 0, band 31 at ff, 1.71 V, 125 C gave 472.6
       MHz at 0.873 V against 397.9 MHz for the drawn ring of 6cd04a7, so range_low at
       ff and 125 C would be about 417 MHz with the bandgap window, over the 400 MHz
       limit.
     - Wider inputs add drive faster than the larger bank adds switched capacitance, so
       the bank's share of the net falls and the slowest code speeds up. The schematic
       also left the segment 2 and 3 input nfets at 1.25 in place of 2.5 times.
     - Not taken. With the four spacings, the drawn attempt 3 gave 6.50 ps worst of nine
       samples at tt (spacing bench on the extraction of 21bc9df, the tenth sample ran
       past the bench's 15-minute limit on a loaded machine), so it missed 6 ps as well.
       The ring and its drawing went back to those of 6cd04a7, and phase_spacing stays
       open. Next: the bank unit near 2.7 um a side, to restore the
       bottom of the range, with every input at its intended width.
   * - The start check's swing limit (80% of vreg at the ring nets) failed at fs, 1.89 V,
       125 C on the slowest code (79 to 82% on every run), with the ring in quadrature.
     - The check was wrong, not the ring. The buffers switch within 54 mV of the
       crossing of their inputs, against a 0.76 V ring swing, so a swing of 80% is no
       requirement of the product.
     - A start is judged at the buffer outputs: each output passes 10% and 90% of vdd,
       and the outputs are in quadrature within 5 degrees.
   * - From the regulator's enable the ring took 260 to 437 ns to start at ss, -40 C and
       180 to 390 ns at sf, -40 C (extracted ring), against the logic's 320 ns wait.
     - The four nets rise together to the inverters' trip point, a symmetric state that
       the ring leaves only by the growth of round-off.
     - A start hold: holdb follows vreg through 442 kOhm and 102 fF, and while it is low
       an nfet pulls net a to vss, so the ring starts from a static state once vreg has
       settled. The three other nets carry the same nfet held off. From every net at 0 V
       the enable deck (bench/blocks/reif_osc_enable.spice, schematic) reaches
       quadrature 94 to 97 ns after enable at ss_cold and 76 to 80 ns at sf_cold. With
       half the resistor coarse 0 did not start at ss_cold.
   * - With the device of attempt 4 out again, the vco bench's probe still found no
       operating point at ff, 1.89 V, -40 C on one of its cases, and ngspice's
       transient operating point ran for 28 min.
     - The window's bandgap core has a zero-current state, and with the ring nets held
       by .ic every stepping method failed.
     - A first guess of 0.79 V for vref (.nodeset) let that case converge (ngspice deck of
       that case alone). In the CI run of
       ba05526 the bench at ff, -40 C passed its probe and sweeps, but its supply-step
       deck hung in the same way, 50 min in the transient operating point, and the run
       was stopped. In that deck (logic inputs through resistors) the plain operating
       point fails too, while the window of 6cd04a7 converges with and without .ic, and
       a .nodeset of every window node from a solved state did not help, nor did
       removing vref's guess. A node shunt of 10 pS in place of 1 pS (vco and loop
       benches) let the probe, the sweeps and the supply step converge at ff, -40 C
       (supply_step 0.538%) and left the figures at ss, -40 C as they were (0.9653%,
       search_margin_pct 8.71), and the loop bench's ten transistor cycles at ff, which
       had found a state without oscillation, then ran with 18 output edges in 31 ns, and
       the whole loop bench at ff passed (lock 8.34 ps, spur -56.7 dBc, 9.59 mW,
       model_agreement 3.6%, signoff sim on the cells of add849d).
       A start case from a static state at ff, -40 C still found no operating point with
       shunts of 10 pS, 100 pS and 1 nS. The five other points took 994 to 1418 s each
       in the CI run. Then the start case (coarse 1, band 31, vctrl at vlo, 0.852 V)
       run alone with a 20 ps transient hung with and without the .ic on the ring
       nets, and converged with the window's start-up devices taken out or with a
       .nodeset of kick at 0 V, but that nodeset made the supply-step deck hang, and
       ngspice's noopiter option mended both decks until vctrl moved by 10 uV. The
       window alone converges at once; in the bench its reference core has a
       zero-current state and its comparators, at vctrl on a window level, two states
       inside their hysteresis. Without the window the supply-step deck converged, but
       the start case at coarse 0 hung in the same way, and the transient operating
       point (ngspice's last resort, 10 us in 100 ns steps by default) ran on with the
       ring oscillating in it and did not keep the .ic state. Fix, in bench/vco.py:
       the ring nets are held through a 1 Ohm switch that opens at 1 ps in place of
       .ic; the window is left out of the ring's decks, where the preset is off and its
       comparators only watch the held vctrl, and its levels come from a deck of the
       bias and window alone at the same corner; and the last resort is cut to 1 us in
       100 ps steps, so a deck that needs it ends, from the held state. With these, the
       nine start cases and the supply-step deck at seven vctrl levels solved directly
       at all six points of the bench (20 ps transients, no transient operating point).
   * - The vco bench chose its supply-step code with its own copy of the band search,
       and stopped when that code missed 600 MHz.
     - The copy differed from reif_ctrl, which tries coarse 3 only when coarse 1 at band
       0 cannot reach 600 MHz.
     - The code comes from reif_model startup on the bench's own corner tables, as the
       loop bench takes it, and the range margins are printed as figures
       (search_margin_pct, bottom_margin_pct), so a miss is a figure.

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
   * - The buffer's delay sigma was 2.0 ps with pulse stand-ins for the ring nets, but
       3.3 ps with the ring driving the same cell.
     - The ring's nets cross at about 2.2 V/ns, slower than the 200 ps stand-in edges,
       so each millivolt of offset costs more time.
     - bench/blocks/reif_buf_mismatch.spice is driven by reif_osc at a held vreg.
   * - With the rising output edge set through the mirror, the mirror kept 1.0 ps of
       sigma and the first inverter's pfet another 0.6 ps.
     - The mirror's pole delays the pull-down of o, and its offset reaches the input
       scaled by gm_n / gm_p.
     - Pair gates swapped and a fourth inverter, so the rising edge comes through the
       direct side and the mirror sets only the falling edge. Pair 18/0.3, mirror 8/1
       (1.14 ps).
   * - Doubling the pair's area through its length (L 0.45 and 0.6) left the pair's
       share near 1.1 ps.
     - Less pair current and gm slowed o, and the gate load slowed the ring's edges.
     - Area through width at L 0.3 with a wider tail.
   * - Inverters on vreg as the buffer's first stage, so that no gate on a ring net
       sees a node that follows vdd: regular-Vt pfets never switched, and balanced LVT
       inverters gave 1.9 to 6 ps of delay sigma.
     - At 0.9 V the two LVT thresholds add up to more than vreg, so a balanced
       inverter is in weak inversion at its trip point and switches 150 to 200 ps
       after the crossing, where the ring net is slow.
     - Skewed inverters: a 24/0.33 LVT nfet alone sets the rising edge. Delay sigma
       1.37 ps at tt, of which that nfet gives 1.00 ps and the comparator pair 0.77 ps
       (reif_buf_mismatch, schematic ring). Not taken (section 1, supply_step attempt 5).
   * - A cross-coupled level shifter on vdd behind the vreg inverters gave 4.1 ps of
       delay sigma, 2.7 ps from the shifter's pull-down alone.
     - The vreg inverters' edges were slow where the shifter switched.
     - Not taken. This and the next row come from run-folder copies of reif_buf_mismatch
       at tt on the schematic ring, with the candidate flattened there.
   * - reif_buf_tran gave a fall delay of -0.998 ns and a negative duty cycle at ss
       for a buffer whose fall delay passed the next rising edge of out0.
     - The falling edges were searched from a fixed time, so the next cycle's edge
       was found.
     - Each falling edge is found after the edge that starts it. The deck also counts
       the vreg current in the power and gives the delay against vdd.
   * - A pseudo-differential first stage (equal nfets on inp and inn) gave no better
       than 1.71 ps, and a reworked comparator behind the skewed stage about 1.31 ps
       (estimate from partial runs).
     - Each ring net carries the inp stage of one buffer and the inn stage of
       another, so splitting a fixed gate area between two devices doubles the slope
       but adds two offsets, and the sigma stays about k over the slope times the
       square root of the area. 0.8 ps needs about 12.5 um2 of LVT nfet a net for that
       device alone, and 10.6 um2 already cost 4.7% of the ring frequency at tt.
     - Open (``reif-buf-mismatch``). The 0.8 ps budget needs more input area, which
       the ring's present net capacitance cannot carry within the range margin.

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
   * - The regulator's block testbench gave 11.6 nV/sqrt(Hz) at vreg, a third of the
       noise at vreg in the IP.
     - It drives nbias from an ideal current into a diode, so reif_bias's noise was
       absent. In the IP the bias core's diode alone gave 23.5 nV/sqrt(Hz) at 1 MHz
       through the regulator's tail.
     - nbias is filtered in reif_bias (200 kOhm, 2 pF). The jitter bench measures the
       regulator with reif_bias.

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
     - A 1/20 copy of the load (3.4 to 4.7 mV), later replaced (below).
   * - reif_window hysteresis of 3.4 to 4.7 mV, more than the 4.3 mV that one bank
       code moves vctrl.
     - A 1/20 copy of the load current.
     - Three 0.42/8 LVT devices in series, 1.21 to 1.32 mV at tt, ss and ff. The larger
       pair and loads that hold the offset sigma at 3.4 mV raise the delay at 20 mV
       overdrive to 133 to 178 ns.
   * - reif_window presets took 5.6 to 6.8 us at tt and up to 8.8 us at ss to settle
       within 2 mV.
     - The ladder's Thevenin resistance (about 10 kOhm) with the 50 pF filter.
     - A unity-gain follower drives vctrl from the selected tap: 3.55 us at tt and
       4.89 us at ss into the first filter, 6.62 us at ss into the 100 pF filter.
   * - reif_window taps moved 42 to 48 mV with a 90 mV supply step, and with vctrl held
       10 mV inside the window the comparators stayed asserted for about 4 us.
     - The ladder divided vdd, while the regulated ring follows vctrl in volts.
     - Taps at 16/15, 17/15 and 18/15 of a 0.80 V reference from the window's own core.
       The taps move 0.16 to 0.41 mV, and no comparator trips in the step test.
   * - A reference made from a copy of nbias still moved 3.4 to 7.6 mV for 90 mV.
     - nbias from reif_bias moves 1.6 mV for 90 mV at tt.
     - The window's own core. nbias now sets tail currents only.
   * - A ladder driven by a Miller-compensated PMOS moved the taps 27 to 29 mV for
       100 ns supply steps.
     - The Miller capacitor tied the PMOS gate to the output, so a supply step went
       straight into its gate-source voltage.
     - The compensation capacitor goes to vdd through 4.9 kOhm.
   * - At 1.71 V the window comparator's trip moved 5 mV and its hysteresis vanished
       near 0.95 V.
     - Standard PMOS loads needed 1.24 V of gate drive and left the input pair out of
       saturation.
     - LVT loads.
   * - The window reference stayed at zero after the bias was enabled.
     - Zero current is a stable state of a self-referenced core.
     - A kick device lifts the core until a sense device on vref turns it off.
   * - The window's taps moved with process: vhi was 0.904 V at sf, 1.71 V, -40 C
       with high passives, 0.958 V at ss cold and 0.998 V at fs, 1.89 V, 125 C, so the
       window left the ring's 600 MHz point at the cold slow corners.
     - The reference core took its voltage from MOS devices, whose thresholds move with
       process and temperature.
     - A bandgap core on vertical PNPs (1x and 24x emitters, resistor ratios of the
       ladder's own unit) with taps at 13/12, 14/12 and 15/12 of a 0.79 V vref, so the
       window is 131.7 mV wide at tt against 106.0 mV. At twelve corner and
       temperature points vhi is 0.9810 to 0.9880 V and vlo 0.8502 to 0.8562 V
       (bench/blocks/reif_window_taps.spice, schematic). The reference now starts
       3.3 us after the bias enable (2.5 us before), inside the first preset's wait.
   * - reif_cp reached its current 0.11 to 0.65 us after pump_en, sinks first, and at
       sel 15 the sources still gave half current 0.7 us after it.
     - Disabled, the pump clamped ngate to vss and pulled pgate to vdd, and only the
       1 uA reference recharged the gate lines.
     - Both mirrors stay biased, and an enable gate and bypass gates to the dump disable
       the pump at the steering. 20 ns after en the current is within 0.7% at sel 0, 6
       and 15 at tt, ss and ff (bench/blocks/reif_cp_enable.spice).
   * - With the enable gate, a lone 1 ns up pulse delivered 10.2 fC instead of 11.4 fC,
       and at release vctrl falls 6.4 mV within 1 ns at tt.
     - steer and psum rise by the gate's drop during a lone pulse and return that charge
       to the dump. At release the floating steer node shares charge with C2.
     - Accepted. At zero phase error the detector and pump deliver 0.04 to 0.09 fC a
       cycle. The release kick is open.
   * - reif_pfd carried an up pulse latched while the divider was held in reset into the
       release, 80 ns long in the release testbench.
     - The detector had no reset.
     - Input rstb, tied to div_rstb, holds the reset node. The first compare after
       release gives the normal reset pulse.
   * - The pump unit current was flat over temperature, so a pump set at one
       temperature end gave 1.4 to 1.6 MHz of bandwidth at the other (model).
     - Kvco at a held frequency falls 1.5 to 1.6 times from -40 to 125 C.
     - The V-to-I takes the bias core's resistor voltage, which rises 1.55 times over
       the same span (bench/blocks/reif_bias_op.spice). The same cases now give 2.11 to
       4.42 MHz.
   * - The filter resistor's noise was the largest jitter source left, 8.2 ps at tt.
     - 16 kOhm at Kvco near 2 GHz/V.
     - R 8 kOhm with C1 100 pF and C2 1.2 pF, and twice the pump current, which keeps
       the zero, the ripple pole and the crossover (5.8 ps at tt, model).
   * - reif_bias stayed at zero current without its start-up device.
     - The zero-current state of a beta multiplier is stable.
     - Weak long pull-up and a sense device that releases it.

   * - The preset buffer, a follower with its output on the diode side, held vhi
       56.6 mV short at ss_cold and 32 mV short at sf_cold, and presented 2.6 to
       26 kOhm to the filter, so a 300 mV preset took 6.62 us to 2 mV and lock from
       reset took 42 us (model).
     - The follower ran out of headroom at the slow cold corners, and its 1/gm and the
       switch were in series with the filter's 8 kOhm in front of C1.
     - A two-stage amplifier whose feedback and Miller capacitor are taken at vctrl,
       behind the output switch, so the switch is inside the loop. Every step between
       taps settles to 2 mV in 223 ns or less and the held level is within 0.94 mV of
       the tap over tt, ss, ff and the four crossings (reif_window_preset, commit c075bf6).
   * - With the switch inside the loop, the first version rang at ss_cold: 9 to 28
       degrees of phase margin while sinking, 35 to 65 mV of overshoot on a 130 mV step.
     - At 0.9 V and ss, -40 C the switch's core nfet is off by body effect and its pfet
       near threshold, so the switch is 6 to 10 kOhm and makes a 13 to 25 MHz pole with
       C2 inside the crossover.
     - The Miller capacitor is taken at vctrl through a select switch, so the output
       switch carries only drain current. A loop-gain probe (deck not kept) gave 7.3 to
       14.7 MHz crossover and 73 to 104 degrees at tt, ss_cold and ff.
   * - Minimum core devices in the feedback select were nearly off at ss_cold, and vctrl
       rang at 4 MHz. The core pfets of the target select passed about 780 kOhm at
       0.92 V there.
     - Threshold near the 0.9 V signal level at slow and cold.
     - LVT pfets in the feedback and target selects.
   * - A feed-forward path (50 kOhm and 1 pF from the buffer output to the feedback
       node) left a 2.5 mV settling tail.
     - The path's time constant times the slope of the output.
     - Dropped.
   * - A 0.25 pF capacitor on the target node kicked the vlo tap by 40 mV at every
       select change.
     - Charge sharing between the node and the ladder tap.
     - Removed, with a smaller input pair.
   * - The held level was 1.3 mV off its tap.
     - A short-channel pair and mirror gave a first-stage gain of about 55.
     - Pair l = 1 and mirror l = 2: 0.12 to 0.94 mV.
   * - The release kicked vctrl by 2.6 to 2.95 mV at ff_hot and fs_hot.
     - idle came from the NOR one stage ahead of drive, so the pfets opened before the
       nfets.
     - idle is the inverse of drive, so every nfet opens first: 1.32 mV or less.
   * - The preset testbench printed twice the real source resistance and could report a
       stale settling time when a measurement failed.
     - It still used the first filter's 16 kOhm, and a failed measure kept its old value.
     - Both fixed. A failed measurement now reports the step as unsettled.
   * - nbias reaches only 46 to 73% of its current 2 us after bias_en (99% at 3.5 to
       3.8 us), against BIAS_SETTLE's 2 us.
     - The 0.8 us filter on nbias is not the slowest part of the bias start.
     - Not changed. The ring's start after ldo_en was run with bias_en only 2 us before
       (120 ns at ss_cold), and the first count comes after the cold preset, 4.67 us or
       more after bias_en. BIAS_SETTLE's comment says so.
   * - After a power-on in the product's order the ring started after LDO_START at tt
       and at ss and sf, -40 C, where the first coarse trial also counted with vctrl
       below vmid. The start figures of the datasheet did not hold. This was seen in
       runs of the whole reif_core on transistors with the extracted ring from a 1 us
       supply ramp, which are not kept as testbenches.
     - The window's reference settles later after a supply ramp, so vctrl is still
       low when ldo_en rises. Every start deck had the supply up before bias_en, and
       reif_osc_enable also held vctrl at vmid.
     - Not fixed. The datasheet and the comments of reif_ctrl give the condition of
       their start figures, and the start from a supply ramp is open
       (review-w6-start-sequence).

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
   * - At ss the loop settled 51 ps early, while the detector and pump run with a 50 ps
       feedback edge gave -13.6 ps (loop bench run on its own, coarse 3, band 5).
     - The divider's output rises in 418 ps at ss, and the detector's thresholds turn the
       slow edge into charge (-29.1 ps with the divider's own edge). The rest is a drift:
       vctrl and vreg both fall 0.06 to 0.1 mV/us at a held vreg - vctrl, so C1 keeps
       discharging.
     - The detector and pump run takes its feedback from reif_div with the core's load.
       The drift at ss is open.
   * - From a preset vctrl 2.6 mV above the lock point the phase error started at -440 ps
       and took about 3 us to settle.
     - Each mV of preset error gives about 170 ps of phase error, decaying with R C1.
     - The step comes at 1.8 us and the run goes to 5.2 us, so the start tail has decayed
       when the last windows are taken.
   * - Under sign-off the whole-loop run took 27 min at tt and 32 min at ff with five
       other runs on the machine, against 15.5 min for the same run alone.
     - The run time per point doubles on a full machine. The cause was not isolated
       further.
     - The loop bench is allowed 75 minutes a corner.
   * - The two-run split's settling run (bench/split.py, fitted ring and divider stand-ins,
       reif_ctrl in d_cosim) was still simulating at tt after 124 minutes, and ss was
       stopped after 92 minutes, so the split has no figures at any corner.
     - The run starts at reset, so it covers the logic's 11.2 us of start-up waits before
       the divider and pump are released, 18 us in all, at the 600 MHz stand-in's time
       step.
     - The whole-loop run carries reif_ctrl itself instead. A build of the logic with
       its start-up waits before the arm state cut to 4 cycles (make cosim) releases
       0.41 us after reset, and every wait from the arm state on is the product's.
   * - With the logic in the whole-loop deck, the first 0.8 us at tt took 8.7 min, at
       10,500 time points per 100 ns after the release against 3,250 in the deck
       without the logic.
     - ngspice sets trtol to 1 in any deck with an XSPICE device, and says "Reducing
       trtol to 1". One adc_bridge on a static net gave 21,199 points in the first
       0.2 us against 6,583 without it. The split's settling run met the same limit.
     - set xtrtol=15 in the deck's control block keeps the loop's trtol. The first 60 ns
       with the bridge then took 1,989 points against 1,988 without it.
   * - The first whole-loop run with the logic, to 5.7 us at ss, settled (lock_error_ps
       21.2, 240 output edges in the last 20 cycles) but lock never asserted.
     - The divider starts a cycle after the release and its count reaches the reference
       domain two cycles later, so the first 64-cycle window counts about 61 and fails
       the within-one rule. Lock asserts after the fifth window, 6.4 us from the
       release. The d_cosim deck on ideal clocks locked after four, because its divided
       clock ran through the arm state (an Icarus run of the same build gave 61 with the
       divided clock started 20 ns after the release, 79 - 15 = 64 with it running).
     - The loop bench runs to 7.0 us, past the fifth window at 6.81 us.

   * - The whole loop with the logic took 34.6 min at tt and 42.8 min at ff in the CI
       run of 7caae8c, and 32.1 min at ff in a signoff sim run with four other runs on
       the machine (commit 6e3d5a5), over the specification's 30 minutes a corner.
     - The run steps at the ring's pace for 7.0 us, and the lock detector needs five
       64-cycle windows after the release.
     - The two-run split serves at tt and ff. Its settling run has one stand-in for the
       ring, the buffers and the divider whose state is the divided phase, so it steps
       at the reference's pace (3.0 min at tt), and ten transistor cycles follow
       (4.6 min). The whole loop stays at ss (29.8 min).
   * - The split's settling run gave a lock error of 72.9 ps with a 200 ps step cap,
       9.5 ps at 100 ps, 5.0 ps at 50 ps and 3.2 ps at 25 ps (tt).
     - With the loop deck's trtol of 15 the pump pulses set no time step of their own,
       so the cap alone set the step through each pulse.
     - The settling run uses trtol 1. The 200 ps and 100 ps caps then agree within
       0.27 ps (3.42 and 3.69 ps).
   * - The transistor ring started from the settling run's end state ran at 603.4 MHz
       at tt and 597.5 MHz at ff, so the ten transistor cycles slipped against the
       reference.
     - The band table holds bank codes 0, 16 and 31 only. At coarse 3, band 14 and
       0.89 V the transistor ring runs 608.09 MHz against 605.27 MHz interpolated.
     - The transistor runs trim vctrl to the ring's own 600 MHz within 3e-4 before the
       release (-1.84 mV at tt, +1.27 mV at ff, two trims each).

   * - The loop bench started vctrl and C1 at the model's lock point with pre held at
       00, so the product's release and its pull-in never ran on transistors.
     - The logic ran in manual mode with its waits cut, and the blocks were started
       settled.
     - The split's settling run starts from reset with the product's logic in auto
       mode, which drives bias_en, ldo_en and pre into the transistor blocks, and runs
       through search, gain counts, release, pull-in and lock to the step. The split
       serves at tt, ss and ff.
   * - reif_model step repeated a reference edge during a pull-in, and the comparison
       refused the trace.
     - Two divided edges paired with one reference edge at a cycle slip. Runs that
       start in lock never slip.
     - One line per reference edge, with the nearer divided edge.
   * - A 1 ns step cap in the settling run raised lock_error from 9.42 to 15.40 ps and
       the pull-in's model error from 7.21 to 10.53% at tt (old logic).
     - The cap sets the pump pulses' resolution.
     - The 200 ps cap stays.
   * - With the release from vmid, the pull-in's model error read 73.8% at ss, as a
       share of vctrl's net move over the pull-in (8.2 mV).
     - The preset moves vctrl to the release tap 0.4 us before the release while C1's
       plate lags behind 8 kOhm (0.948 V against vctrl at 0.9185 V at ss). At release
       vctrl jumps toward the plate and swings 30 mV before it settles, so its net move
       is not the frequency step.
     - The scale is the frequency step, from the filter's charge level at the release
       ((C1 plate + C2 vctrl) / (C1 + C2)) to vctrl at lock: 16.1% at ss on the same
       run. The largest difference is the model's trough, 6.1 mV deeper than the
       transistors' 0.26 us after the release, which is not traced yet.

   * - The split's transistor runs at tt stopped with "the transistor ring's frequency
       does not rise with vctrl between trims" (b3bcb28).
     - The start trim read 597.33 MHz at 0.9222 V and 599.80 MHz at 0.9235 V, 3.3e-4
       over the 3e-4 tolerance, and its secant over the next, smaller step fell within
       the reading's scatter: out0's periods on the 33 ps grid scatter by about 0.8%
       from cycle to cycle, so 30 ns of them read the ring to about 4e-4.
     - A change under 1e-3 takes the table's slope in place of the secant, and the trim
       has five runs in place of three. In the CI run of 62e9f8d the trim took 2, 3
       and 3 runs at tt, ss and ff.

   * - At ff the split's first transistor run found no operating point (every stepping
       method failed), ran ngspice's default 10 us transient operating point for 19
       minutes, and left the ring static: 0 output edges (b3bcb28).
     - The ring kick set all four ring nets by .ic, and with the window's new preset
       amplifier in the deck Newton no longer converged at ff, -40 C.
     - The kick sets nets a and c alone and leaves b and d to the operating point. In
       runs of the same deck the operating point converged by gmin stepping at ff and
       tt, and the ring's first edge came 1.3 to 1.4 ns into the run (597.85 MHz at ff,
       600.47 MHz at tt before the trim).

   * - The reference spur of the split was given as an upper bound.
     - It is read over the last 8 of ten transistor cycles that start from an imposed
       state and have not settled. Whole-loop runs on transistors read over the last
       1 us of 3 us, which are not kept as testbenches, gave larger 50 MHz sidebands at
       ss and ff.
     - The figures are marked as from unsettled cycles until a settled run of the
       project's own gives them (review-w12-settled-cycles).

6 Control logic (reif_ctrl)
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Yosys rejected reif_ctrl at a return statement in a function.
     - Its SystemVerilog front end does not accept return in functions.
     - Function results are assigned to the function name.
   * - The start-up check found div_rstb high in the first cycle of the arm state.
     - div_rstb was cleared inside the state, one cycle after entry.
     - div_rstb falls on the transition into the arm state.
   * - A write of N during the first preset shortened its wait to that of a preset
       within the window.
     - The restart cleared the flag that selects the wait from 0 V.
     - The restart keeps the flag (check n_write_during_preset).
   * - With a two-flop reset synchroniser ten bench checks failed, because the N
       written on the first edge after reset was lost.
     - The registers were held in reset with the sequencer.
     - The registers are reset by rst_n alone and the sequencer through the
       synchroniser.
   * - With the bandgap window the closed-loop bandwidth fell to 1.79 MHz at tt
       (model bench), under the 2 MHz limit.
     - The gain count spans the window, which is 24% wider, so GAIN_K / count chose a
       lower pump current.
     - GAIN_K 634, from reif_model gain on the model bench's tt table (631 gives
       3.2 MHz at N = 12). The model then gives 2.35 to 4.51 MHz at tt, ss and ff and
       every start temperature, with 0.87 dB worst peaking (reif_model figures on the
       model bench's tables, extracted ring of ef2a7bf).
   * - The first preset's wait of 6.24 us was short once the real bias and window
       reference ran in the preset bench.
     - The window reference starts 1 us after the bias enable.
     - 10.79 us at ss from the bias enable (bench/logic/preset_cold.spice).
   * - range_bottom_tracking (ff, N = 8): after the step to band 31 vctrl settled
       0.6 mV inside vlo with lo still asserted, and cal_fail rose.
     - One step at band 31 moves vctrl about 2.4 mV at cold ff, and lo releases only
       1.3 mV above vlo, so a lock point inside the hysteresis keeps lo asserted. The
       logic cannot tell this from a stuck comparator. Traced on the bottom table: the
       search ends at band 30 locked 1.92 mV below vlo, so lo is asserted before lock,
       and the step to band 31 moves vctrl by 2.47 mV to 0.54 mV above vlo.
     - Open (``reif:spec:logic_bench``). Attempt 1: cal_fail at the end code also needed
       the comparator to have tripped
       from released with the loop locked, or both comparators, or lock lost (one more
       register). The logic bench then gave 0 failures with every other check unchanged
       and the tracking fault still caught, but model runs showed locked range ends that
       no longer set cal_fail (ff, 125 C, N = 8, 18.2 mV below vlo; tt, coarse 3, band
       31, N = 8, 45.9 mV below vlo). Not taken, because it trades a false alarm for
       missed range ends. Those two cases are now logic bench checks (range_end_hot_n8,
       range_end_coarse3_n8). Attempt 2: one reference cycle of the mid preset at the
       end code, to lift vctrl past the release point. The phase lead it caused (3.6 ns)
       gave a down-pump dip of 16.8 mV a cycle later, which tripped lo again, so the
       bench still failed once. Attempt 3: one cycle of the mid preset with the pump off
       and the divider and detector held, then all three released together as in the
       arm state. The release began with an up pulse of about one reference period and
       vctrl fell 6.1 mV below vlo (6.6 and 7.2 mV with 4 and 7 cycles of hold), which
       tripped lo again. Not taken. The comparators and lock behave the same in this case
       as at the two range ends, so no change inside reif_ctrl alone separates them.
       A fourth change, a window strobe, met the row in the logic bench: at an end code
       with one comparator asserted, reif_ctrl raised window_strobe for 16 reference
       cycles, a pfet in series with each reif_window comparator's hysteresis switch
       (xhst, 0.42/0.5) cut the hysteresis current while it was high, and cal_fail was
       set only if the comparator was still asserted after it. The logic bench gave 0
       failures in 43 checks (model), with the hysteresis within 4% and the delays within
       0.5 ns at tt and ss with the strobe low (reif_window_trip, schematic). Not taken:
       with the extra device the vco bench's first start run at ff found no operating
       point (source stepping failed, where it had converged before) and its transient
       operating point ran over 30 minutes in CI, and the flow at 40% core utilisation
       stayed at 16 routing violations. Next: the strobe with an operating point that
       converges at ff (xhst placed or sized so that no new high-impedance node sits
       between two series switches), then the flow at 35%, which routed it clean in a
       trial run (setup 0.180 ns, hold 0.108 ns).
   * - At ss a held-vctrl deck saw the lo comparator assert again from released with
       vctrl 0.2 and 0.5 mV above vlo (schematic, deck not kept).
     - Most likely the hysteresis switch's subthreshold leakage at about 0.28 V of gate
       drive. It stays released at 1.0 mV. The model's comparator does not have this
       band.
     - Open (``reif-window-ss-reassert``).

   * - Lock from reset took 41.2 to 42.0 us in the model against the 20 us stretch row.
     - Three presets through the 100 pF filter (9.0 us cold, 6.7 us before each gain
       count), two 128-cycle gain counts, four coarse trials and four 64-cycle lock
       windows.
     - The preset driver sized for the filter (0.5 us waits), 64-cycle gain counts with
       GAIN_K 311, two coarse trials, and a lock rule of 128 clean cycles: 16.16 to
       16.60 us at every corner table and N (logic bench, commit 5795cae).
   * - cal_fail was raised at ff, 125 C, N = 8 while the loop stayed locked at band 31,
       and range_bottom_tracking failed.
     - cal_fail was set at every end-code decision, lock or not.
     - cal_fail only while lock is not held, and the status bit range_end for an end
       code with its comparator asserted. Both cases pass.
   * - For a lock point above vhi the release-tap choice picked vlo
       (range_top_tracking).
     - A negative distance was compared as unsigned.
     - The distance is compared only when the other one is not negative.
   * - Setup slack fell to -0.272 ns at the slow corner on the divided clock's Gray
       increment once the logic grew.
     - Gray decode, adder and re-encode in one 5 ns cycle.
     - A binary counter beside its Gray copy: 1.183 ns setup, 0.115 ns hold
       (flow bench on commit 52e373e).
   * - GAIN_K 317, half of 634, gave 4.90 MHz at ss, N = 11, against the 5 MHz limit.
     - The 1 us presets of the first plan left vctrl 1 to 2 mV short of each tap during
       the counts, so the gain read about 1.5% low.
     - GAIN_K 311, the top of the range that gives icp_sel 11 at tt, N = 12.

7 Loop model and its tables
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Start-up at 125 C never locked on the tt tables, and vreg diverged as the
       regulator enabled.
     - The regulator's pole was extrapolated below the lightest load in its table to the
       stopped ring's zero load, where it turned negative.
     - Regulator values are held at the table's end loads.
   * - Once the loop lost control, vctrl ran to tens of volts in the model.
     - Pump currents were extrapolated from rows 30 mV outside the window.
     - Currents are held 0.4 V from either rail and fade to zero at the rails.
   * - A phase step showed no overshoot in the model, against the linear loop and the
       transistor run.
     - The regulator offset was looked up in 5 mV steps of vreg and then held.
     - The offset is linearised about the rail. Kvco is now taken through the regulator.
   * - A table with the corner temperature alone let the ramps run at one temperature
       and print zero slips.
     - The ramps interpolated over a single temperature.
     - reif_model figures refuses a table without rows at -40 C, the corner and 125 C.
   * - The detector and pump charge at zero phase error changed three times with the
       maximum time step (0.21, 0.12 and 0.038 fC at 200, 50 and 20 ps).
     - Loose truncation-error control at the edges, and displacement spikes in the
       holding source's current.
     - reltol 1e-4 and trtol 1 in that run, and the node held by 1 pF fed through
       10 MOhm with the charge taken from its voltage (within 2% from 200 to 5 ps).
   * - DC sweeps of reif_cp at sel above 0 took 8 minutes.
     - Dynamic gmin stepping at every point.
     - Four operating points a sel. The cause in the cell was not looked for.
   * - Fixed measuring windows of the band runs failed at ss and -40 C.
     - The slowest code runs at 106 MHz there.
     - The levels are lengthened from the periods seen in the run, and the coarse code
       runs once more.
   * - A deck title containing the word error matched the bench's ngspice error filter.
     - The filter reads every line of the log.
     - Deck titles avoid the word.

   * - bank_lsb and bank_step_error were read off a quadratic through bank codes 0, 16
       and 31, so no carry step was judged, and the planted band-4 fault (code 16 below
       code 15) passed both rows.
     - The band table held three codes of 32.
     - A bank table of every code at coarse 0, 1 and 3 at both trip levels, at the
       corner's temperature (bench/tables.py), from which bank_lsb is read and by which
       the ring's frequency is corrected at every code. With the band-4 fault in,
       bank_lsb is 4.051% at tt (model bench on a patched copy, not in CI).
   * - A code's frequency read from out0 in the bank sweep was up to 1% off.
     - The buffer output crosses mid-rail within one 33 ps time step.
     - Periods are taken where a minus c crosses zero.
   * - The bank sweep stopped with "scale does not increase".
     - wrdata's default 8 digits printed two points 1e-14 s apart as one time.
     - The bank deck sets numdgt=12. The band runs keep the default and have not met it.
   * - At ss, 125 C, coarse 3, vreg still moved 2.3 mV 20 ns after the step to vhi.
     - The regulator at the corner's lightest load.
     - 60 ns of settling at the first code of each end.
   * - The first whole period after a band switch ran up to 0.7% long.
     - The ring and regulator settle to the new load.
     - 1.5 periods are skipped after each switch, and two are measured.
   * - The forced bank steps stayed near the locked code and never crossed a carry.
     - Every N locks near the low codes at the corner tables (N = 8 at band 2 at tt).
     - The forced steps walk to the largest table step between two codes that both lock
       inside the window and cross it both ways.

8 Jitter estimate
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The jitter estimate was 14.9 ps at tt and 13.8 ps at ss against 12 ps (model
       estimate on schematic noise tables).
     - reif_bias's noise reached vreg through the regulator's tail (8 to 11.6 ps), and
       the 16 kOhm filter resistor added 6.6 to 9.0 ps.
     - nbias filtered in reif_bias and the filter resistor halved: 8.40, 8.42 and 7.75 ps
       at tt, ss and ff.
   * - With the new filter and the first GAIN_K the bandwidth fell to 1.1 MHz and the
       jitter rose to 16.5 ps at tt.
     - GAIN_K was set for the 16 kOhm filter, so icp_sel came out at half the current.
     - GAIN_K 510 from reif_model gain, for about 3.2 MHz.

9 Drawn ring (layout/reif_osc.tcl)
----------------------------------

Layout failures were found by the DRC, LVS and extraction checks of
signoff/reif_osc.toml, and the merge failure by a ring-alone transient at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Thousands of DRC errors on the first placement.
     - The kit's Magic device generator places a new cell by its lower-left corner,
       not by its centre.
     - Each device is placed again by its own origin (getcell ... child 0 0).
   * - The script's pin helper broke every later label.
     - A procedure named port replaced Magic's own port command.
     - The helper is named pin.
   * - The kit's MIM generator refused the 1.8 um unit.
     - The generator's own minimum is 2 um, although the kit's MIM width rule allows 1 um.
     - The units are drawn with wmin and lmin set to 1.8 um.
   * - Magic's rule on met3 near wide met3 failed in the bank.
     - The bottom plates of one bit were joined by solid met3.
     - Plates are joined by 0.5 um straps, which also lowers the switch node's load.
   * - The latch-up rule (p-diffusion within 15 um of an n-tap) failed.
     - One n-tap row served the pfet block.
     - Three n-tap rows.
   * - The generator's unused gate pads failed the met1 minimum area.
     - A pad with no wire on it is smaller than the rule.
     - A small met1 patch on each unused pad.
   * - A layout script error left an old GDS in place with make reporting success.
     - Magic exits 0 after a script error.
     - The make rule removes the GDS first and fails if Magic wrote none.
   * - The vco bench on Magic's extraction took 36 min at ss, against 18.5 min on the
       schematic, and the whole loop would have taken about twice its 37 min.
     - Magic writes each of the 348 fingers as a device, against 124 in the schematic.
     - The loop benches simulate Magic's netlist with parallel fingers merged
       (layout/merge_fingers.py): same ring frequency to 1 ppm at tt, 4.4 s against 13.4 s
       for a 40 ns ring run.
   * - Merging fingers with summed width and nf ran the ring 1.8% fast at tt (965.0
       against 947.7 MHz, coarse 3, band 0, vreg 0.9 V).
     - With nf, BSIM4 derives a device's finger geometry itself, and it differs from the
       drawn fingers'. Which term moves the frequency was not traced.
     - Merged fingers keep their own width and take m and mult as the count, with the
       junction areas averaged: 947.650 against 947.651 MHz.
   * - The loop bench at ff on the extracted ring stopped with "True gmin stepping
       failed" in the CI run of acc9ed1, so lock, reference_spur and model_agreement
       had no figure at ff.
     - ngspice found the whole loop's operating point by source stepping after dynamic
       and true gmin stepping failed. The bench let only the dynamic gmin and source
       warnings pass and read the true gmin warning as a failed run.
     - The bench passes every failed stepping method that a later one follows, and
       still fails on an error, an aborted run or a time step too small
       (tests/test_loop.py).
