.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and their cover
.. ----------------------------------------------------------------------------

REIF design review
==================

1 Plan findings
---------------

Before design work the plan was worked through on concrete cases, step by step, in two
passes. The first gave findings R1 to R11, the second cases S1 to S4. Each finding is
listed below with its failing case, its severity, the fix and what covers it. A cover
that is not built yet, or a row that is still missed, is named by its row in
signoff/pending. Figures are from the schematic unless they say extracted ring (the
drawn reif_osc with the other blocks as schematics) or model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 5-bit bank and the window give 2.1 times a corner, and the corner spread
       takes 1.6 to 2.4 times, so range_high fails at ss or range_low at ff.
     - serious
     - Every ring inverter is four equal segments and a 2-bit coarse code enables
       two, three or four of them at one latch ratio. Coarse is chosen before the bank.
     - vco bench (bench/vco.py): range_low 247.6, 192.6 and 361.4 MHz and range_high
       1062.9, 850.6 and 1403.1 MHz at tt, ss and ff. The crossings are not run
       (``crossings``).
   * - R2
     - The search visits only codes 4c+2 at vmid, so a target in the top 14% or
       bottom 10% of the span sets cal_fail although the range rows pass.
     - serious
     - At an end code the loop is released and tracking goes on. cal_fail is set only
       when tracking sits at code 0 or 31 with its comparator still asserted after
       the wait.
     - Logic bench: range_top_tracking, range_bottom_near_trip and
       unreachable_sets_cal_fail pass. range_bottom_tracking fails (F13 below).
   * - R3
     - A beta multiplier gives Icp R proportional to 1/(mu R), so loop gain runs from
       0.64 to 1.71 of nominal over corners.
     - serious
     - The pump unit current is a voltage over a resistor matched to the filter
       resistor. icp_sel follows N / Kvco from the measured gain.
     - Model bench: bandwidth 2.43 to 3.99 MHz at tt, 2.45 to 4.34 at ss and 2.41 to
       3.87 at ff over every N and both temperature ends (model on the extracted ring's
       tables, CI run of 75fe3a0).
   * - R4
     - Icp 10 uA, R 16 kOhm, C1 20 pF, C2 0.8 pF at 1 GHz/V and N = 12 peak 2.0 dB
       with the regulator pole and the sampling delay.
     - serious
     - Zero at a tenth of crossover or lower and a regulator pole of 25 MHz or more.
       The filter is now R 8 kOhm, C1 100 pF, C2 1.2 pF (F1).
     - Model bench: peaking 0.67, 0.62 and 0.85 dB at tt, ss and ff, with the
       regulator pole following the ring's load and the detector's sampling (model).
   * - R5
     - 30 dB of rejection turns a 90 mV step into 0.85% at slow and cold, and an
       NMOS OTA pair leaves saturation at vlo.
     - serious
     - 40 dB of DC rejection and LVT input pairs in the regulator, the comparators and
       the pump's dump buffer.
     - vco bench supply step with the filter node held. The row is missed at every
       corner because of the buffer's input capacitance (``reif:spec:supply_step``).
   * - R6
     - 1.5 ps of buffer sigma fails 6 ps spacing in 16% of seeds, and the divider's
       load makes one phase 2.6 ps late.
     - serious
     - Budget 1.2 ps a phase. Every buffer has the same tap output, the divider is on
       tap 0 and taps 1 to 3 carry equal dummy gates.
     - Spacing bench (bench/spacing.py, ten samples at tt): worst 8.18 ps, one sample
       over 6 ps. The ring's own mismatch alone gives 8.63 ps and the buffers' alone
       3.73 ps (``reif:spec:phase_spacing``, ``reif-osc-mismatch``).
   * - R7
     - Divided edges within 15 ps of the reference make 64-cycle counts read 63 to 65,
       so four exact windows take 38 us.
     - moderate
     - The Gray count is sampled on the falling reference edge, and lock is declared
       within one count.
     - Logic bench divided_edge_on_reference: lock 6.4 us after release with the
       divided edge on the reference edge, held over 32 aligned windows (model).
   * - R8
     - The filter resistor alone integrates to 4.4 ps at tt, against a 3 ps budget.
     - moderate
     - Jitter budget 9.3 ps (F1).
     - Model bench jitter by source (F1 below).
   * - R9
     - Gate delay varies 2.3 to 3 times over corners, so a 150 to 300 ps reset window
       cannot hold at both ends.
     - moderate
     - Reset pulse 150 ps or more at ff and 1 ns or less at ss.
     - bench/blocks/reif_pfd_reset.spice: 332 ps at tt, 432 ps at ss, 252 ps at ff.
       The loop bench prints pfd_reset_ps at every corner.
   * - R10
     - A 2.5% bank step gives 3.5 ns of phase error at half gain with a 3% LSB.
     - moderate
     - Budget 2.6 ns at the lowest gain, with crossover at 1.5 MHz or more there.
     - Model bench: bank_step_error 1.11, 1.90 and 1.06 ns at tt, ss and ff, every
       step of the temperature ramps and one forced step each way at every N (model).
   * - R11
     - A 4 us whole-loop run is 11 to 16 minutes a corner, and full characterisation
       in the loop bench would take 41 to 46.
     - moderate
     - The loop bench measures only its preset point and batches its sweeps.
     - See F14.
   * - S1
     - Locked at 125 C near the bank end, cooling to -40 C speeds the ring more than
       the bank and window left after the coarse choice, so the bank stops at 31 and
       cal_fail is set.
     - serious
     - The ring as built drifts 4% at a held vreg. The model's ramp starts from both
       temperature ends at every N.
     - Model bench ramps: no slip and no unlock at tt, ss and ff. At ff and N = 8
       the ramp ends at band 31 with cal_fail set, because 400 MHz needs vctrl below
       vlo at 125 C (``review-temperature-span``).
   * - S2
     - Four inverters in a loop have a static state, which can be stable at a latch
       ratio of 0.5, so the ring may never start.
     - serious
     - Latch ratio 0.7, where both static states are unstable. The vco bench starts
       the ring from both static states and from a regulator ramp at every coarse code.
     - vco bench start checks: nine of nine cases in quadrature at tt, ss and ff.
   * - S3
     - A write of N after start-up leaves the coarse code and icp_sel as they were, so
       N = 8 to 12 ends outside the window with cal_fail set.
     - moderate
     - Every accepted change of N drops lock, disables the pump and restarts the
       sequence from the preset to vmid.
     - Logic bench: n_write_after_lock, n_write_during_search, n_write_during_preset
       and every N at each corner's tables pass; N = 7, 13 and 24 are refused (model).
   * - S4
     - Kvco/f rises 1.5 to 1.6 times from 125 C to -40 C at a held frequency, so a pump
       set at one end misses the bandwidth row at the other.
     - moderate
     - The pump unit current is proportional to absolute temperature (the bias core's
       resistor voltage), which follows the fall of Kvco with temperature.
     - Model bench bandwidth at each temperature end with icp_sel from the other end,
       within 2.41 to 4.34 MHz at every corner (model, CI run of 75fe3a0). Before the change the same
       cases gave 1.36 to 1.60 MHz at 125 C.

2 Runs made for the second pass
-------------------------------

S1 was checked with bench/blocks/reif_osc_temp.spice at the tt process, coarse 01 and
vreg 0.90 V on the first ring. The ring ran at 477.3 MHz at -40 C, 497.0 MHz at 27 C and
484.8 MHz at 125 C (band 16), so its frequency at a held vreg moved 4%, not the 1.5 times
that the case assumed. The model's ramps now cover every corner.

S2 was checked with bench/blocks/reif_osc_start.spice at tt, ss and ff. At a latch ratio
of 0.5 the static state set by .ic held for a whole 15 ns run. The vco bench repeats the
start from both static states, each with 1 mV on one net, and from a regulator ramp, at
every coarse code and corner.

3 Findings on the first loop
----------------------------

The first closed loop was read as netlists and waveforms against the budgets, which gave
findings F1 to F14. Each is listed below with its failing case, its fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Kvco at 1.8 to 2.0 GHz/V doubles the filter resistor's and the regulator's
       jitter, about 10 ps at ss against 12 ps.
     - serious
     - The bias core's noise reached vreg through the regulator's tail, so nbias is
       filtered in reif_bias (400 kHz). The filter resistor is halved to 8 kOhm with C1
       and C2 doubled and twice the pump current.
     - Model bench jitter by source (doc/plots/phase_noise_CORNER.png): 8.50 ps at tt,
       7.75 at ss and 8.47 at ff, estimate (CI run of 75fe3a0, extracted ring). Before: 14.9, 13.8 and 11.1 ps.
   * - F2
     - At ss 600 MHz needs the fastest code, before any layout wiring.
     - serious
     - Latch at 0.7 of the forward width, wider enable stacks.
     - vco bench: 718.9 MHz at ss at coarse 3, band 0 and vhi on the extracted ring (CI
       run of 75fe3a0), against 850.6 MHz on the schematic.
   * - F3
     - Preset settling makes lock from reset about 40 us.
     - moderate
     - Every wait is sized from a measured settling at the slowest corner, with the
       figure beside the constant. The preset now runs through a buffer.
     - Logic bench startup_sequence. lock_time 42.0 us at tt (model, CI run of
       75fe3a0), over the 20 us stretch row.
   * - F4
     - The loop bench carries its own copy of the search.
     - moderate
     - Presets come from reif_ctrl's choice in the model's start-up run, and the copy
       in src/measure is removed.
     - The loop bench prints the codes the logic chose.
   * - F5
     - Fast codes draw twice the regulator's design load.
     - moderate
     - The latch change cut the fastest code's current to 2.37 mA at ff, where the
       regulator keeps 59 degrees. Coarse 3 is tried only when coarse 1 cannot reach
       the target. The model's regulator follows its load.
     - vco bench prints vreg - vctrl at every code: +15.5 to -22.7 mV. At ss the pole
       is 22 to 25 MHz at coarse 0 only (``reif-ldo-light-load``).
   * - F6
     - Buffer delay sigma 2.0 ps uses the whole spacing limit.
     - serious
     - Input pair 18/0.3 (5.4 um2), rising edge through the direct side, long-L
       mirror.
     - bench/blocks/reif_buf_mismatch.spice driven by the ring: 1.14 ps (3.3 ps for the
       old cell on the same drive). The 0.8 ps budget stays open
       (``reif-buf-mismatch``).
   * - F7
     - Start-up tests wait on round-off, not on the circuit.
     - moderate
     - Every start has 1 mV on one net.
     - vco bench start checks at tt, ss and ff.
   * - F8
     - The lock figure is taken before the phase error has settled (-55 ps at ss).
     - moderate
     - The step comes at 1.8 us after the start has settled, and the run goes to
       5.2 us. The loop bench prints the mean of its last two 20-cycle windows and the
       detector and pump charge at zero phase error, with the feedback edge from
       reif_div.
     - bench/blocks/reif_pfd_charge.spice: -5.5, -12.6 and -10.6 ps at tt, ss and ff.
       The loop bench: section 5 of the datasheet. The divider's slow output edge
       adds about -16 ps at ss, and a slow drift of the ring at a held rail at ss is
       not traced yet.
   * - F9
     - A 2.55 MHz crossover may put the closed-loop bandwidth near 5 MHz.
     - moderate
     - icp_sel + 1 = floor(GAIN_K / gain count), GAIN_K 510 for about 3.2 MHz,
       rounded toward the lower current.
     - Model bench bandwidth at every N, and reif_model gain.
   * - F10
     - The pump takes up to half a microsecond to enable, sinks first.
     - serious
     - Both mirrors stay biased and the pump is disabled at the steering.
     - bench/blocks/reif_cp_enable.spice: within 0.7% of the settled current 20 ns
       after en at sel 0, 6 and 15 at tt, ss and ff.
   * - F11
     - The detector carries a stale pulse into every release.
     - serious
     - Input rstb on reif_pfd, tied to div_rstb in reif_core.
     - bench/blocks/reif_pfd_release.spice: the first compare after release is the
       normal reset pulse at tt, ss and ff. The loop bench releases the divider,
       detector and pump together.
   * - F12
     - The ratiometric window turns a supply step into bank steps.
     - moderate
     - The window is fixed in volts, from a reference in reif_window itself.
     - bench/blocks/reif_window_supply.spice: the taps move 0.16 to 0.41 mV for 90 mV.
       Model bench: no bank step after a locked 90 mV step either way, peak phase error
       0.15 to 0.20 ns (model).
   * - F13
     - One bank LSB moves vctrl less than the comparators' hysteresis.
     - moderate
     - Hysteresis 1.21 to 1.32 mV.
     - Logic bench end_code_0_in_window and end_code_31_in_window pass, and
       range_end_hot_n8 and range_end_coarse3_n8 check that real range ends set cal_fail.
       range_bottom_tracking fails: a lock point that lands inside the lo comparator's
       hysteresis after the step to band 31 keeps lo asserted (``reif:spec:logic_bench``).
   * - F14
     - The loop bench runs out of time when CI fills the machine.
     - serious
     - The loop bench's block runs shrink to the start-up tables at the corner's
       temperature, and every bench's minutes are set for a full machine.
     - CI's own time, recorded in the datasheet.

4 Findings on the loop with its logic and drawn ring
----------------------------------------------------

The landed loop, with reif_ctrl in the whole-loop run and the drawn ring, was read
against the specification's words, with runs added at points that no bench named. It
gave findings V1 to V7, listed below with what covers each. A finding whose fix
is not built yet names its open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The sign-off corners are not the ring's extremes. At ss, 1.71 V, -40 C the
       fastest code the search can choose reaches 598.5 MHz at vhi on the extracted
       ring, and at sf, 1.71 V, -40 C 600 MHz lies above the window.
     - serious
     - The oscillator rows are judged at -40 and 125 C at every process corner, and the
       crossings add sf_cold and fs_hot. The window's reference is a PNP bandgap core,
       so vhi stays within 0.981 to 0.988 V at every crossing.
     - vco bench at the six sign-off points and make crossing-vco: the search's fastest
       code reaches 653.2 MHz at vhi at ss -40 C and 654.8 MHz at sf_cold, and the
       slowest code 358.6 MHz at vlo at ff 125 C (extracted ring of ef2a7bf). The case
       at ff, 125 C, N = 8 now locks at band 30 inside the window with cal_fail clear
       (logic bench, listed miss range_end_hot_n8, whose target is no longer a range end).
   * - V2
     - The transistor loop starts at the model's lock point, never where the product
       releases.
     - serious
     - The split's settling run starts from reset, with reif_ctrl in auto mode driving
       the transistor bias, regulator, window, detector and pump, and runs through the
       search, the gain counts, the release from the tap the logic chooses, the pull-in
       and lock to the phase step. The model is compared on the pull-in as well as on
       the step. The logic releases from the tap nearest the lock point that its gain
       counts predict.
     - Loop bench at tt, ss and ff (model_agreement, lock, lock_typical). In the CI run
       of 62e9f8d the settling runs from reset released from vmid 13.53 to 13.55 us
       after reset and asserted lock at 16.15 to 16.17 us. model_agreement was 17.5,
       16.1 and 10.8% on the pull-in at tt, ss and ff, and 4.1, 7.9 and 3.4% on the
       step. The pull-in figure samples vctrl where a pump pulse can be on
       (loop-pullin-ripple in signoff/pending).
   * - V3
     - Phase spacing is measured as positions against out0, not as the four spacings.
     - serious
     - bench/spacing.py takes the four spacings out0 to out1, out1 to out2, out2 to out3
       and out3 to the next out0 against a quarter period, worst over every sample,
       with known-answer tests of unequal deviations in both orders (tests/test_spacing.py).
     - phase_spacing row. The drawn ring stays open (reif:spec:phase_spacing).
   * - V4
     - The model's bank rows see three codes of 32, so no carry step is judged.
     - moderate
     - The model bench sweeps every bank code at coarse 0, 1 and 3 at both trip levels
       at the corner's temperature. bank_lsb is read from those rows, and the model's
       ring is corrected by them at every code, so the forced bank steps walk to the
       largest table step that locks and cross it both ways.
     - bank_lsb and bank_step_error rows (model bench), known-answer tests in
       tests/test_model.cpp (a carry step over 3% and one under, in both orders). With
       the band-4 fault in, bank_lsb is 4.051% at tt (model bench on a patched copy,
       outside CI); bank_step_error stays under its limit there (2.876 ns). In CI the
       fault is judged by bench/bank_check.py, which finds code 16 faster than code 15.
   * - V5
     - The vco bench picks the supply-step code with its own copy of the search.
     - moderate
     - The step code comes from reif_model startup on the bench's own corner tables, as
       the loop bench takes it, and the range margins are printed as figures.
     - supply_step on the logic's code at the six sign-off points (tests/test_vco.py
       for the start-up reading); the row is open at ss -40 C and fs_hot
       (reif:spec:supply_step).
   * - V6
     - The whole-loop run passes 30 minutes a corner, and the split was no faster.
     - moderate
     - The split's stand-in for ring, buffers and divider has the divided phase as its
       state, so the settling run steps at the reference's pace, and the split serves
       at tt, ss and ff. Lock from reset is 16.2 to 16.6 us in the model, which keeps
       the settling run from reset short.
     - Loop bench time in the CI run of 62e9f8d: 34, 34 and 39 min at tt, ss and ff
       with the other benches on the machine, of which the settling run from reset
       took 13.1 to 14.7 min and the transistor cycles 6.5 to 8.9 min. The bench
       stays over 30 min a corner (ci-time in signoff/pending).
   * - V7
     - At slow and cold the ring takes up to 0.44 us to start, past the logic's
       0.32 us wait.
     - moderate
     - A start hold in reif_osc: while an RC on vreg (442 kOhm, 102 fF) is low, an nfet
       pulls net a to vss, so the ring leaves the symmetric state by design.
     - bench/blocks/reif_osc_enable.spice from every net at 0 V: quadrature 94 to 97 ns
       after enable at ss_cold and 76 to 80 ns at sf_cold (schematic); ring_start on the
       vco bench's start cases.

5 Findings on the start from reset and the missed rows
------------------------------------------------------

The loop from reset, the split bench and the two missed rows were worked through again,
and the transistor core was run from reset in the product's own sequence. The findings
W1 to W13 are listed below. A finding whose cover is not built yet is named by its key in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1, W2, W3, W6, W7, W9, W11, W12
     - The start trim, the model's comparison, the plate preset, the start sequence,
       the zero gain count, the noise operating point, the pull-in scale and the ten
       unsettled cycles, each as its finding states.
     - serious or moderate
     - Not built yet.
     - ``review-w1-trim-bound`` to ``review-w12-settled-cycles`` in signoff/pending.
   * - W4
     - The buffers' input pair follows vdd, which sets the supply_step miss.
     - serious
     - A first stage of skewed LVT inverters on vreg was designed. It meets supply_step
       at five of the six points but stops the vco bench's band sweep at ff, 125 C
       and fs_hot, so it is not landed (doc/failures.rst sections 1 and 2).
     - ``reif:spec:supply_step`` and ``review-w4-buffer-supply``; bench/blocks/
       reif_osc_step.spice splits the step by path.
   * - W5
     - The ring's and buffers' mismatch give about 2.7 ps a phase against 1.6 ps.
     - serious
     - Not built yet (ring, bank and regulator resize).
     - ``reif:spec:phase_spacing``, ``reif-osc-mismatch``, ``reif-buf-mismatch``.
   * - W8
     - Falling-edge spacing and duty cycle are never measured.
     - moderate
     - The spacing bench prints each output's duty cycle and the four falling-edge
       spacings, with known-answer tests in tests/test_spacing.py.
     - Spacing bench, datasheet section 7.1.
   * - W10
     - The README's results name runs that disagree with each other.
     - moderate
     - Not done yet.
     - ``review-w10-one-run``.
   * - W13
     - Start-up figures hold only with the supply up before bias_en, and spur figures
       come from unsettled cycles.
     - moderate
     - Both stated so in the datasheet, README and logic comments.
     - ``review-w6-start-sequence``, ``review-w12-settled-cycles``.
