.. ----------------------------------------------------------------------------
.. design_review.rst   plan review findings and their cover
.. ----------------------------------------------------------------------------

REIF plan review
================

1 Findings
----------

The plan was reviewed twice before design work, by reviewers who had no part in it
and worked concrete cases by hand. The first review gave findings R1 to R11, the
second gave cases S1 to S4. Each finding is listed below with its failing case, its
severity, the fix and what covers it. A cover that is not built yet is named by its
row in signoff/pending.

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
     - reif_osc built with segments; tt sweep in bench/blocks/reif_osc_sweep.spice.
       Range rows wait for the vco bench (``reif:spec:range_low``, ``range_high``,
       ``bench-vco``) and the crossings run (``crossings``).
   * - R2
     - The search visits only codes 4c+2 at vmid, so a target in the top 14% or
       bottom 10% of the span sets cal_fail although the range rows pass.
     - serious
     - At an end code the loop is released and tracking goes on. cal_fail is set only
       when tracking sits at code 0 or 31 with its comparator still asserted after
       the wait.
     - Logic not built (``logic``, ``reif:spec:logic_bench``).
   * - R3
     - A beta multiplier gives Icp R proportional to 1/(mu R), so loop gain runs from
       0.64 to 1.71 of nominal over corners.
     - serious
     - The pump unit current is a ratiometric voltage over ten resistor units matched to
       the filter resistor. icp_sel follows N / Kvco from the measured gain.
     - bench/blocks/reif_bias_op.spice: Iunit R / VDD moves 0.48% over tt, ss and ff
       (schematic). The loop bench prints icp_up_ua and icp_dn_ua at every corner.
       Bandwidth rows wait for the model (``reif:spec:bandwidth``).
   * - R4
     - Icp 10 uA, R 16 kOhm, C1 20 pF, C2 0.8 pF at 1 GHz/V and N = 12 peak 2.0 dB
       with the regulator pole and the sampling delay.
     - serious
     - C1 50 pF, C2 0.6 pF (zero at a tenth of crossover) and a regulator pole of
       25 MHz or more.
     - reif_lpf uses these values. bench/blocks/reif_ldo_ac.spice gives a 52 MHz pole at
       tt and 36 MHz at ss at 1.1 mA (schematic). At 0.4 mA the pole is 16 MHz at ss, which stays
       open in ``reif-ldo-light-load``. Peaking waits for the model
       (``reif:spec:peaking``).
   * - R5
     - 30 dB of rejection turns a 90 mV step into 0.85% at slow and cold, and an
       NMOS OTA pair leaves saturation at vlo.
     - serious
     - 40 dB of DC rejection and LVT input pairs in the regulator, the comparators and
       the pump's dump buffer.
     - bench/blocks/reif_ldo_tran.spice: PSRR -45.7 dB and a 0.58 mV error 200 ns
       after a 90 mV step at tt (schematic). The row waits for the vco bench
       (``reif:spec:supply_step``).
   * - R6
     - 1.5 ps of buffer sigma fails 6 ps spacing in 16% of seeds, and the divider's
       load makes one phase 2.6 ps late.
     - serious
     - Budget 1.2 ps a phase. Every buffer has the same tap output, the divider is on
       tap 0 and taps 1 to 3 carry equal dummy gates.
     - Taps and dummies are in reif_core. The buffer's threshold-mismatch estimate is
       2.0 ps at tt (bench/blocks/reif_buf_mismatch.spice, schematic), over its 0.8 ps
       budget, which stays open in ``reif-buf-mismatch``.
       The row waits for the spacing bench (``reif:spec:phase_spacing``).
   * - R7
     - Divided edges within 15 ps of the reference make 64-cycle counts read 63 to 65,
       so four exact windows take 38 us.
     - moderate
     - The Gray count is sampled on the falling reference edge, and lock is declared
       within one count.
     - Logic not built (``logic``).
   * - R8
     - The filter resistor alone integrates to 4.4 ps at tt, against a 3 ps budget.
     - moderate
     - Jitter budget 8 ps, shared as resistor 4.5, OTA 4, ring 3 and pump 2 ps.
     - The regulator OTA is 11.6 nV/sqrt(Hz) at 1 MHz at tt
       (bench/blocks/reif_ldo_ac.spice, schematic). The row waits for the model
       (``reif:spec:jitter``).
   * - R9
     - Gate delay varies 2.3 to 3 times over corners, so a 150 to 300 ps reset window
       cannot hold at both ends.
     - moderate
     - Reset pulse 150 ps or more at ff and 1 ns or less at ss.
     - bench/blocks/reif_pfd_reset.spice: 325 ps at tt, 422 ps at ss, 247 ps at ff
       (schematic). The loop bench prints pfd_reset_ps at every corner.
   * - R10
     - A 2.5% bank step gives 3.5 ns of phase error at half gain with a 3% LSB.
     - moderate
     - Budget 2.6 ns at the lowest gain, with crossover at 1.5 MHz or more there.
     - The row waits for the model (``reif:spec:bank_step_error``).
   * - R11
     - A 4 us whole-loop run is 11 to 16 minutes a corner, and full characterisation
       in the loop bench would take 41 to 46.
     - moderate
     - The loop bench measures only its preset point, one band trial a run, and batches
       its sweeps in one ngspice process each.
     - The loop bench prints preset_minutes and loop_minutes at every corner.
   * - S1
     - Locked at 125 C with three segments near the bank end, cooling to -40 C speeds
       the ring about 1.5 times, more than the bank and window left after the coarse
       choice, so the bank stops at 31 and cal_fail is set.
     - serious
     - None so far, because the ring as built drifts 4% at a held vreg at tt (section 2).
       The model's ramp must start from both temperature ends at every N with cal_fail
       clear.
     - Model not built, listed as ``review-temperature-span``.
   * - S2
     - Four inverters in a loop have a static state (a and c high, b and d low), which
       can be stable at a latch ratio of 0.5, so the ring may never start.
     - serious
     - Latch ratio raised from 0.5 to 0.9, where both static states are unstable. The
       vco bench must start the ring from both static states and from a regulator ramp
       at every coarse code and corner, and fail unless it reaches quadrature.
     - bench/blocks/reif_osc_start.spice at tt, ss and ff and reif_osc_ramp.spice at tt
       (section 2). The CI runs wait for the vco bench (``bench-vco``).
   * - S3
     - A write of N after start-up leaves the coarse code and icp_sel as they were, so
       N = 8 to 12 ends outside the window with cal_fail set.
     - moderate
     - Every accepted change of N drops lock, disables the pump and restarts the
       sequence from the preset to vmid. The logic bench writes every N from 8 to 12
       and writes N during the search.
     - Logic not built, listed as ``review-n-write``.
   * - S4
     - Kvco/f rises 1.7 times from 125 C to -40 C at a held frequency, so a pump set at
       125 C gives about 6 MHz bandwidth at -40 C.
     - moderate
     - A temperature slope in the pump's V-to-I that offsets the Kvco drift, and
       bandwidth and peaking judged at each temperature end with icp_sel from the other.
     - Still open, listed as ``review-gain-drift``.

2 Runs made for the second review
---------------------------------

Two of the second review's cases could be run on one block. Both runs are on the
schematic with ideal vreg sources in the testbench, because the regulator is another
block.

S1 was checked with bench/blocks/reif_osc_temp.spice at the tt process, coarse 01 and
vreg 0.90 V. The ring runs at 477.3 MHz at -40 C, 497.0 MHz at 27 C and 484.8 MHz at
125 C (band 16), so its frequency at a held vreg moves 4%, not the 1.5 times that the case
assumes. At one coarse code the bank and the window leave f(band 0, vhi) / f(band 31, vlo)
of 2.84 at -40 C, 2.47 at 27 C and 2.17 at 125 C. The case therefore does not hold for the
ring as built at tt. The ss and ff processes were not run over temperature, so the ramp
from both temperature ends at every N stays a model case (``review-temperature-span``).

S2 was checked with bench/blocks/reif_osc_start.spice at tt, ss and ff. At a latch ratio
of 0.5 the static state set by .ic held for a whole 15 ns run, so the ratio was raised to
0.9, where every ratio from 0.55 to 1.0 left both static states. With the final sizes all
twelve cases a corner (coarse 00, 01 and 11, band 0 and 31, both static states) reached
quadrature within 4 to 30 ns, and bench/blocks/reif_osc_ramp.spice started every coarse
code from a regulator ramp at tt. On the ramp the nets wait at the all-equal point until
round-off moves them, which took up to 36 ns after the ramp in simulation. The vco bench
that repeats this at every corner in CI is not built yet (``bench-vco``).
