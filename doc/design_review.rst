Design review
=============

Before design work began, the plan was read against the specification in independent passes that had only those two documents. Each pass worked concrete cases through the plan by hand, and the faults below were found with their failing cases. A second reading of the plan and the specification added the start-up case at the end. The fix column says what the design does now, and the last column names the run or test in this project that covers the case. Runs are named by their bench in ``signoff/delaytrim.toml``, and their figures are in the README's results table. Three later reviews follow the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Typical corner, code 0. A first stage at 100 nA integrates ``gm*slope*t`` after the crossing for 220 to 280 ns, so code 0 comes out about a third long after trim, and ``t_d`` moves with the ramp slope and so with TRIM.
     - blocks code0_after_trim
     - The comparator's first stage is burst-biased near 1.5 uA while RUN is high. ``N0`` is 2.91 units, sized from the achieved ``t_d`` (about 113 ns at 70 mV/us). The real-number model carries ``t_d`` against slope, fitted from the comparator bench in the model bench.
     - ``comparator`` bench (``td_ns_35``, ``td_ns_70``, ``td_ns_140``) at every corner, and the ``model`` bench (model_agreement) at tt.
   * - 2
     - Code 0 at the slow and fast corners and code 15 with passives high at 70 C. The first budget left drift and supply terms out of the code-0 sum, and a linear trim met the hot drift with 5.7% steps.
     - blocks both trim rows
     - TRIM moves mirror units from the output side to the input side, for equal 4.2% steps, and the tester aims 0.55% short. Mirror drains follow their diodes, and the reference cores track the supply within 0.05% in ratio.
     - ``trim`` bench at every corner at 0.8 and 1.0 V (worst 2.1% at code 15 and 4.0% at code 0, both at slow). The crossings of passives against transistors are not run yet and stand in the pending list.
   * - 3
     - Slow corner, 60 mV, latch sampled 60 ns after PMOS_ON falls with 3 to 6 pF on VSW. The body diode empties VSW before the sample unless more than about 0.65 mA flowed, so the settled current reaches 2 mA.
     - costs margin, can fail zcs_current
     - zcs_latch is clocked about 10 ns after PGATE passes mid-rail. Its StrongARM is lengthened so that the solver resolves its decision, and its window stretches at the slow corner so that a 3 mV input resolves.
     - ``latch`` bench (``threshold_ma``: 0.013 mA at tt, 0.10 mA at slow, -0.006 mA at fast) and the ``loop`` rows.
   * - 4
     - Fast corner, 70 C, codes 0 to 7. The PMOS pair's source-gate drop falls to about 0.15 V, and an NMOS load at its drains pushes it into triode below 0.12 V.
     - blocks code0_after_trim and dnl at fast
     - The pair's drains fold into NMOS sinks held near 0.1 V.
     - ``comparator`` bench, thresholds 0.03 to 0.2 V at every corner.
   * - 5
     - Any die at the slow corner. A 20 um2 pair has an offset near 4 mV, about 66 ns at code 0, and TRIM does not remove it.
     - blocks the product on silicon
     - The comparator stores its offset in the last microseconds of every PHASE high. The mirror's output device is a diode onto a 1 pF store that couples its gate to x1, and the second stage stores its own trip point on a coupling capacitor. The trip error at the slow corner falls from 12.6 mV sigma to 0.36 mV sigma (30 samples, whole run on d16a804), against a bound of 0.37 mV. The yield bench draws the residual from eight comparator copies in each of its runs.
     - ``offset`` bench (comparator_offset, comparator_offset_unstored) at slow with 30 samples, ``storage_loop`` bench (storage_loop_margin) at every corner, and the planted fault ``burst_on_run_only``.
   * - 6
     - The loop bench at every corner. Without ``vcc`` the d_cosim bridges assume 3.3 V logic, the search stays in reset at code 8, and 150 mV still passes with a dead search.
     - blocks the loop rows and hides a dead search
     - The bridges switch at ``vdd/2`` and drive ``vdd``. The bench prints CODE each cycle and computes settle_cycles from the trajectory, and a run that never settles fails.
     - ``loop`` bench at 60 and 150 mV at every corner, which prints the code of each of its 20 cycles, and ``tests/test_loop.py``. The planted logic fault, EARLY read the wrong way round, is caught by the ``rtl`` bench's closed-loop cases (rtl_bench).
   * - 7
     - Power-up with READY rising mid-cycle, a comparator that never trips, and a PHASE edge that switches both transistors at once.
     - costs reliability, no locked row sees it
     - A pulse starts only on a PHASE fall that finds READY high, READY needs both cores, a ramp ceiling ends a missed pulse, and PMOS_ON rises at least 10 ns after PHASE falls.
     - ``powerup`` bench (PHASE running from the supply ramp, with PHASE falls while READY still follows the start-up early in the ramp) and ``ceiling`` bench (comparator held, CEIL ends the pulse). The ``first_pulse`` bench puts a PHASE fall just after READY and holds that pulse to the settled width.
   * - 8
     - A whole ``signoff run`` at the first plan's run times takes about 198 CPU-minutes, beyond 30 minutes on 8 cores.
     - breaks the CI aim
     - Benches save only the nodes they measure and take long steps with tight tolerances. The loop bench places breakpoints around each pulse end so that it can take long steps elsewhere. The dnl bench runs on a 6 us period rather than 5 us, so that mismatched widths at slow are not cut by PHASE.
     - CI's wall time: 1476 s on 8 cores for the run recorded in the README (1373 s in the timer's spec group and 85 s in its planted faults; 652 s for the first circuit), inside the 30-minute aim. One run of the loop, yield, model, first_pulse, trim, dnl and flow benches exceeds its CPU aim (pending).
   * - 9
     - Slow corner, a reference core left in its zero-current state after the 10 us supply ramp. Its leakage is flat within 1% soon after the ramp, so a settling time alone passes a dead reference, while READY stays low and the timer makes no pulse.
     - blocks ref_startup in effect
     - The start-up measurement fails the run unless all three final currents (IX_DAC, IH_RAMP and IB_CMP) lie between 0.5 and 2 times their design values (40, 100 and 100 nA) and READY is high at the end.
     - ``startup`` bench and ``tests/test_startup.py`` (stuck core, stuck comparator bias and READY low cases).

Review after the first circuit
------------------------------

The changed plan (offset storage, a ceiling that tracks the ramp, READY gating, the reference's loop stability, the drawn DAC) was read by one reviewer with no part in it, by hand calculation, which found cases 10 to 14. The first circuit's results added the repairs R1 to R6. Case 14 concerns the search logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 10
     - Code 0 at slow and at fast on a die 1 sigma from nominal. The budgets had no random line, and the ``N0`` cell (about 14 ns sigma) and a 1 mV residual offset take a 1 sigma die past 50 ns, while 99.9% needs 3.29 sigma to fit.
     - blocks the product on silicon
     - The budget has a random line at 3.29 sigma (datasheet, error budget). ``N0`` is three composites of two series by two parallel units, four times the area, and its sigma fell from 0.108 to 0.060 units (14.4 to 8.0 ns at code 0) at slow. The comparator's residual offset is 0.24 mV sigma, 3.8 ns. Together 8.9 ns sigma, or 29 ns at 3.29 sigma, against the 36 ns that the measured deterministic error (2.9%) leaves. Thirty trimmed dies at slow give code 0 a sigma of 11.5 ns and a worst sample 9.0% long.
     - ``make mismatch`` (block sigmas and 30 trimmed samples at slow, in the mismatch record) and the comparator_offset row.
   * - 11
     - Code 15 at slow with a die whose ``I_U/I_R`` is 8% high. The mismatch of the two reference cores and their copies scales the whole width, and only 3.4 to 3.9% of trim range is left beyond the corners.
     - blocks the product near the slow and fast corners
     - Not fixed. The width's scale has about 6.8% sigma at slow (I_X/I_H 6.4%, the DAC's gain 2.0%, the ramp mirror 1.0%), where the spare range takes about 1%. The DAC's bias diode and the ramp mirror now have four times their area. The cores' PMOS mirrors at four times their area bring I_X/I_H only to 4.6%, so area alone would need about 25 times the scale path's devices. A wider trim step is the other lever. Listed as ``scale_mismatch``.
     - ``make mismatch`` (the TRIM histogram of 30 trimmed samples at slow).
   * - 12
     - Any die at code 0 once the offset is stored. Storage at the idle tail (25 nA) and the decision at the burst (1.5 uA) weigh the devices' offsets differently, so part of the offset returns at the decision, and a row that reads the stored value at idle bias passes anyway.
     - blocks code 0 on real dies
     - A timer in the comparator, fed from its own bias, raises the burst 8.0 to 10.2 us after PHASE rises (at most 11.5 us with mismatch at slow). Storage ends at the PHASE fall with the pair's INP gate on VTH, and a hold keeps the burst on into RUN. With the burst left on RUN alone the same row reads 3.3 mV sigma.
     - comparator_offset measures the trip of a ramp at burst bias after storage, and the fault ``burst_on_run_only`` stores at the idle tail.
   * - 13
     - A missed comparator at slow. The ramp is near 0.33 V at 5 us, above the 0.2 V that the PMOS pair takes, so a ceiling that reads the ramp directly trips late or sits at its input limit.
     - costs margin on ceiling_end
     - The ceiling compares a capacitive tap of 0.58 of the ramp with a level of I_H times 3.5 MOhm of res_xhigh_po. Both follow the ramp's scale, and the level follows the trim (case C1).
     - ``ceiling`` bench (ceiling_end) at every corner, and ``make crossings`` at seven crossings.
   * - 14
     - Power-up at slow and 60 mV with RST_N released before READY. The search stepped at every PHASE rise, but a PHASE fall without READY makes no pulse, so EARLY is stale. Four such cycles read as EARLY cost eight cycles, 17 against the 16 of search_settle, and the loop bench, whose RST_N follows READY, hides it.
     - blocks search_settle after power-up
     - zcs_search samples READY at each PHASE fall, as pulse_control does, and steps only after a fall that found it high. The skipped first edge waits for the first PHASE rise that finds READY high.
     - ``rtl`` bench (rtl_bench): scripted cases with READY low for five cycles and EARLY high, and closed-loop cases with RST_N released early and a stale EARLY. The planted fault ``early_sense_inverted``. One loop run at slow and 60 mV with RST_N released at 100 ns (failure note on the stale EARLY).
   * - R1
     - The width benches' solver tolerances moved single widths by up to 77 ns at ff, 0 C and 1.0 V (DNL 0.34 LSB against 0.006).
     - blocks every width row in effect
     - One breakpoint guard for the width benches and the loop, around each pulse start and end and while STOP is high.
     - ``make convergence``: the pulse run behind the width benches, 16 codes as CI runs it, within 1.10 ns of a fixed 0.5 ns step at every code at ff, 0 C, 1.0 V and at slow (convergence record, commit 92a1e28).
   * - R2
     - The comparator keeps its full offset, 6.9 mV sigma at slow, about 99 ns at code 0.
     - blocks the product on silicon
     - Offset storage, cases 5 and 12.
     - comparator_offset and storage_loop_margin rows.
   * - R3
     - No loop-gain run of the two beta multipliers.
     - blocks ref_stability
     - A ``stability`` bench opens each core's loop at its PMOS mirror gate, drives it at its running level with the start-up held off, and runs ``.ac``.
     - ``stability`` bench (ref_stability) at every corner.
   * - R4
     - The ceiling ends a missed pulse after 9.4 us at slow, because its trip follows the NMOS threshold.
     - misses ceiling_end
     - Case 13.
     - ``ceiling`` bench at every corner.
   * - R5
     - Power-up. (a) The first pulses after READY are long while the DAC's bias settles. (b) A PHASE fall inside the early-ramp READY glitch. (c) IB_CMP is not metered.
     - costs accuracy and reliability
     - (a) A weaker xhp injector and a skewed inverter on the settling delay, so READY waits out the xhp core's tail, and an injector that pulls the ramp mirror's gate down during the supply ramp. (b) The powerup bench pulls PHASE low inside the glitch and fails on any pulse there. (c) The startup bench holds IB_CMP to the same band and settling.
     - ``first_pulse`` bench (first_pulse_code0, first_pulse_code15), ``powerup`` bench (powerup_ramp_pulses, powerup_glitch_covered), ``startup`` bench.
   * - R6
     - A checkout under a path with capital letters: ngspice lowercases the d_cosim path, and the loop runs with dead logic.
     - breaks the loop bench
     - The compiled search is copied into the run folder and named there without a folder.
     - One loop run at tt and 60 mV from a checkout under ``/tmp/ZCS_Caps/Timer_Check``: settled in 8 cycles, 0.85 mA at turn-off.
   * - R7
     - Sample 15 of the 30-sample dnl run at slow (CI run on 09af057): a second pulse of 1.2 us, 0.84 us after the code-15 pulse had ended. With every input of pulse_control's latch at its rail, one 14 ns solver step after a 100 ns step set it again. The only slow node then was the storage timer's detector, whose reset on the 5 nA tail took 3.3 us into PHASE low.
     - blocks steps_positive
     - AZ low clears the detector through a small NMOS, so its edge falls 14 ns after PHASE, inside the guard's fine window. The same deck with a 20 ns largest step had shown one pulse per window, so the flip was the solver's.
     - ``dnl`` bench with 30 samples at slow (steps_positive): one pulse per window in every sample, least step 67.9 ns (on f3b02e0). Failure note on the second pulse in the width testbenches.
   * - R8
     - The model's yield at 0.8 V with mismatch from block copies: at slow a few of 10,000 dies have a step below zero or miss a trim row, and up to 226 end at TRIM 0 or 15.
     - costs yield (stretch row)
     - None. The yield stays above 99.9%, and the figures name the dies' weak points: the DAC unit (about 6% sigma) for the steps, and the scale I_X/I_H (about 3% at slow) for the trim range, both listed as dac_mismatch and scale_mismatch.
     - ``yield`` bench at every corner, two samples each (yield stretch row).
   * - R9
     - The loop at slow and 60 mV (CI run on 92a1e28): two pulses ended 105 ns after their start with +4.1 mA in the inductor, so the search stepped up twice and settled in 13 cycles. One 12 ns trapezoidal step reset pulse_control's latch while the comparator's hold fell and no reset input moved.
     - costs search_settle margin
     - The loop deck uses Gear, as the width decks do.
     - ``loop`` bench at every corner (search_settle): 9 cycles at slow and 60 mV (``signoff sim`` on the change). Failure note on the loop pulses ended after 105 ns.

Review of the changed plan
--------------------------

The offset storage, the ceiling, the READY change and the DAC's composites were then described in a short text and given, with the specification and the first plan, to one reviewer with no part in them. The reviewer worked cases by hand and with small decks of the kit's devices, and found the two faults below, both in the ceiling as it then stood. The reviewer checked and found sound: the storage loop's settling from a full disturbance or from either rail (within 1 uV by the window's end), charge injection at the end of storage (about 0.05 mV at the input), droop before the crossing, the input switch's delay (at most 3.2 ns), the DAC's steps at 3.29 sigma (step 7 to 8 at 4.4 sigma from negative), the supply current with the storage burst, and the READY glitch against the gate thresholds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - A trimmed die at ff and 70 C. The ceiling's level came from ramp-mirror units, whose current falls as 1/(40 + TRIM), so the ceiling did not follow the width through the trim, and its 4/1 um pair had about 9 mV of offset sigma. At -3.29 sigma the ceiling came to about 2.5 us against a code-15 end of 2.55 us, and at ss, 0 C, TRIM 1 it reached 6.3 us at +3.29 sigma.
     - costs margin and reliability
     - The ceiling has its own bias, a quarter copy of I_H from iref, so its level is I_H times R and follows the trim as the ramp does. The pair is 8/2 um (about 4 mV sigma) on a 24/4 um load, and the detector stays biased.
     - ``ceiling`` bench at every corner and ``make crossings``. The reviewer's case, 30 samples at fast on a copy of the ceiling deck at TRIM 13, the trimmed fast die's code (``signoff sim ... ceiling --corner fast --samples 30`` on d16a804's cells): 3.68 to 4.20 us, 106 ns sigma, so 3.64 us at -3.29 sigma against a code-15 width of 2.57 us (dnl bench at fast). At TRIM 7 the same run gives 3.17 to 3.58 us, 83 ns sigma.
   * - C2
     - Switching the ceiling's level and tail branches with RUN stepped their drains and kicked the ramp mirror's gate by 1.65 mV at tt, so code 0 ended up to 10 ns early.
     - costs margin (most of the code-0 budget's spare)
     - The ceiling's branches sit on their own bias diode (ICEIL) and no longer switch.
     - ``trim`` bench at every corner (code 0 within 2.9% after trim).

Review of margins in silicon
----------------------------

The plan's section on margins in silicon and the hard macro was read by one reviewer with no part in it, by hand calculation from the cells, the kit's model cards and the recorded figures, which found cases 15 to 19. Cases 20 to 22 came from runs of the design at that review, and case 23 from the kit's model card, read later.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 15
     - The trimmed width at 0 and 70 C with ``R_H`` a series composite of kit resistors. Every kit resistor whose coefficient ngspice keeps has a positive one, so no such sum reaches zero, and the width moved +2.4% and -1.3%.
     - costs margin, drift only centred
     - ``R_H`` and its replica carry an 18% share of res_xhigh_po, which offsets part of the drift. ngspice drops that resistor's coefficient, so the drift bench runs the trimmed nominal die at 0 and 70 C with the share scaled by the card's factor, beside the plain run. The tester aims 0.08% short.
     - ``width_drift`` row at tt (drift bench), ``sizing/res_tc.py`` for every resistor used, and the known-answer tests of the aim in ``tests/test_trim.py``. Failure note on the width drift left by the rest of the timer.
   * - 16
     - The tester step at tt with a cascode between the ramp mirror's output and the RUN switch. NMOS trim switches under the cascode pass almost nothing, and the trim range shrinks.
     - blocks both trim rows at slow
     - The ramp mirror's units sit on a low-voltage cascode whose gate is taken from the units' own gate through ``R_C``, and the trim switches are PMOS above the cascode, so the output trim units keep their current. Later the DAC's larger units brought a supply term of their own, and every DAC unit and the bias diode now sit under a cascode as well.
     - ``supply_term`` row at tt (drift bench at 0.8 and 1.0 V), the trim rows at every corner, and the ceiling bench's ``ramp_slope_ratio``, the ramp's late slope over its early slope up to the ceiling's trip. Failure note on the supply term with the DAC's larger units.
   * - 17
     - first_pulse_code15 at slow with DAC units of five times the area. The DAC's bias node already used the whole time to READY, and its settling scales with the gate area.
     - blocks the first_pulse rows
     - Units of 3.5/20 um, an injector on IX_DAC during start-up at L = 4.15 um, and READY's window from copies of the DAC's own diode. The first pulse still depends on where the injector leaves the gate, so its margin is small (pending, first_pulse_margin).
     - The first_pulse rows and ``ref_startup`` at every corner, and the 15 ``step_NN_sigma`` rows on the dnl bench's 30 samples at slow. Failure notes on the DAC's settling with larger units and on the READY window.
   * - 18
     - comparator_offset and steps_positive at slow with the storage burst shortened to reach 1.6 uA.
     - blocks the offset and steps rows at slow
     - The storage is not shortened. The offset benches now feed the timer as the timer does and start storage when the whole timer would, and 1 pF on VTH takes the kick of the storage start and of the crossing. The storage timer still follows the corner, and the supply's room is still open after three attempts (pending, storage_timer and supply_margin).
     - ``comparator_offset`` at slow, ``steps_positive``, ``supply_current``, and the supply_blocks bench for the supply by block. Failure notes on the offset bench's timer source, the storage timer and the three supply attempts.
   * - 19
     - The whole CI run on the design of that review took about 180 CPU-minutes.
     - blocks CI on a two-core machine
     - Loop runs end once the code has held two adjacent codes for eight cycles, the dnl samples run at the nominal die's TRIM and skip the tester step, and every width and loop deck stops at once when VTH leaves the rails.
     - The CPU time that ``.ci/run`` prints, and the table written by ``make cpu_table`` from a run's folders. The width decks against the 2 ns of ``make convergence``.
   * - 20
     - The closed loop at slow and 60 mV on a mismatch sample. 11.6 us into a PHASE high, where storage starts, VTH jumped from 22 mV to 1.83 V and stayed there.
     - blocks the loop on real dies, or hides a solver fault
     - A solver fault started by a real kick. Moving XM1's gate onto VTH and the burst's tail step moved VTH by several mV within a few ns on its 0.1 pF. The comparator now has 1 pF on VTH, which cuts the kick tenfold, and every width and loop bench fails at once when VTH leaves the rails.
     - ``make loop_mismatch``: the loop at slow and 60 mV over five fixed-seed samples, recorded in doc/loop_mismatch.md. Failure note on the VTH kick at the start of storage.
   * - 21
     - Trimmed dies at slow over 30 fixed-seed samples: code 15 came out 2.5% short on average and 5.4% worst against 6%.
     - costs margin
     - The share that offsets part of the drift (case 15) and the supply term under 0.5% (case 16).
     - ``make mismatch`` at slow and fast, recorded in doc/mismatch.md, against the aim of 4.2% at code 15 and 7% at code 0.
   * - 22
     - The closed loop at tt and 60 mV with an 80 uH inductor crawled past the bench's 30 minutes after VTH stepped to -1.93 V where storage starts.
     - blocks the loop with an ordinary inductor tolerance
     - The same kick as case 20, with the same fix. The inductor is a parameter of the loop bench that ``--at`` reaches.
     - ``make loop_mismatch``: the loop at tt and 60 mV with 80 and 120 uH, recorded in doc/loop_mismatch.md.
   * - 23
     - The drift bench's card runs with res_xhigh_po's body at -2.47e-3/K, where the card gives -1.47e-3/K.
     - costs margin
     - The card's figure. The share then offsets about half of the drift (pending, width_drift).
     - ``width_drift`` at tt; ``tests/test_resistors.py``.
