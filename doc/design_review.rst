.. ==============================================================================
.. design_review.rst   review findings and their coverage
.. ==============================================================================

Design review
=============

The plan was reviewed before circuit work by reviewers who had only the
specification, the plan and the locked limits. A second reading of the plan
added cases C1 to C5. The table gives each finding with its failing case, its
severity, the fix, and the test or run that covers it. A finding whose part is
not built yet names the part and stands on signoff/pending.

1 Findings of the first review
------------------------------

The first review found seven faults, each fixed in the plan before any circuit
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At FCW 10.6 the coarse code steps from tap 1 to tap 7 about 0.6 ns
       after the falling edge of ref_in, while tap 7 is still high; a runt
       fires the pulser and injects at an arbitrary phase.
     - blocks fractional lock
     - dtc_coarse shapes a 4 ns pulse from the rising edge of ref_in, so every
       tap is idle from 8 ns and codes change at 12.5 ns.
     - dtc bench steps every code at the logic's update time and prints
       runt_count; loop bench runs fractional mode with polarity swaps.
   * - R2
     - A 6-bit fine DTC needs 2.2 ps steps at ff to span a 120 ps coarse step,
       which grow to 4.3 to 4.5 ps at ss.
     - misses dtc_fine_step
     - 7-bit fine segment, at most 3 ps a step at ss, spanning at least 1.15
       coarse steps at every corner.
     - dtc bench: fine_step_ps at ss, fine_span_ratio at every corner.
   * - R3
     - An exact divq count over 512 cycles can't be true within the 40-cycle
       transistor run, and a free-running divider read 255 or 257 in up to
       16 % of windows.
     - blocks lock_typical and lock_corners
     - The divider is reset on the first sel pulse after inj_en; lock needs the
       sign criterion and an exact count over a 32-cycle window cleared at
       injection (16 in the transistor bench).
     - loop bench (lock within 44 cycles, windows of 16); RTL test of the lock
       detector; the model's lock time waits for the model.
   * - R4
     - With 3.5 ps rms error a period, 16 equal signs in a row come about
       every 2^15 cycles, giving false losses of lock.
     - blocks holding lock
     - Loss of lock on 64 equal signs or a count off over 64 cycles.
     - RTL test of the lock detector; the long locked run with noise waits for
       the logic bench and the model.
   * - R5
     - At ss the LDO drops out in the ripple's trough, 50 pF rejects only 14 to
       17 dB at 10 MHz, and the DAC's current bypasses the LDO.
     - misses supply_jitter
     - Reference 0.72·vdd from a filtered rppd divider, saturated pass device
       of at least 0.5 um, 300 pF MOS decap, DAC fed from vreg or cascoded.
     - ring bench prints vreg_v and headroom_v at every corner; the supply
       bench is not built yet.
   * - R6
     - 3-bit binary bands with a 20 % DAC overlap by only 4.4 % at ss.
     - misses band_overlap
     - 4-bit binary bands, overlapping by 12 % or more at every corner.
     - ring bench: overlap_pct at every corner, all 16 bands.
   * - R7
     - The DTC on the raw 1.14 V rail moves 29 to 35 ps pp for 10 mVpp at ss.
     - degrades the ripple study
     - The DTC runs on vdtc from a second ldo instance.
     - top holds two ldo instances; the supply bench's DTC figure and the
       ripple study are not built yet.

2 Cases of the second reading
-----------------------------

A second reading of the plan, with no simulation, raised five cases. Each is
entered with its state in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A 2 mV drift of vdd or a slight warming moves the tracking integrator by
       4 LSB, which the plan's third loss-of-lock criterion (integrator more
       than 4 LSB from its value at lock) declares loss of lock; three such
       events start a band search.
     - drops lock in service
     - The criterion is not used. Loss of lock is 64 equal corrected signs or
       a divq count more than one edge off over 64 cycles. A DAC near either
       end of its range is left to the band-search logic.
     - rtl/lock_detector.sv takes no input from the integrator, so a drift
       can't drop lock by this route; the logic bench case with slow drift
       over many LSB waits for the sequencer.
   * - C2
     - After an FCW write from 10 to 11 in integer mode the ring can stay on
       the old multiple, since s = u = 0 keeps the TDC sign toggling and
       acquisition has no time-out.
     - output stays at the wrong frequency
     - An FCW write, applied as one word, restarts from the band search or
       new preset codes with injection off; an acquisition that does not lock
       times out into the band search.
     - not built yet: the sequencer and the register block (signoff/pending,
       logic).
   * - C3
     - A sense amplifier's offset moves its threshold one way on rising and
       the other way on falling ring edges; tracking and LMS then turn a 15 ps
       threshold into 15 ps of swap misalignment, which the swap bench's
       budget does not hold.
     - can miss swap_misalignment
     - The TDC's time offset is measured on rising and falling edges, with
       mismatch, and both feed the swap model; half their difference is
       budgeted within the 8 ps.
     - benches/dev/tdc_offset.sp prints both offsets at each corner; the
       swap model is not built yet (signoff/pending, model).
   * - C4
     - In 16 integer cycles started at the ring bench's lock code the
       tracking integrator moves at most 0.5 LSB, so a TDC offset of 80 ps
       never shows in the reference spur.
     - can pass a failing reference_spur
     - The integer run starts in acquisition, and the loop bench gives no
       spur figure when the corrected sign never changes during the measured
       cycles.
     - loop bench, integer run (integer_sign_changes).
   * - C5
     - Comparing DAC trajectories can't tell a model that realigns fully from
       transistors that remove half the error at each injection; both flip
       sign about a cycle apart, within the 20 % row.
     - can pass a wrong model
     - The model and the transistor loop are compared on the time error
       between ring edge and injected edge, cycle by cycle, after the same
       step.
     - the loop bench writes the time error of every cycle (lock_trace.csv);
       the comparison waits for the model (signoff/pending, model_agreement).

3 Review of the first transistor loop
-------------------------------------

The first transistor loop was reviewed by reading its cells, benches and
logic, by rerunning the whole sign-off on it and by reading the waveforms of
its fractional run at tt and ss. R8 to R10 decide whether the loop bench
means anything and were repaired first, R11 in the same bench, and R12 to
R17 with the whole logic, the model and the ring bench. What is still open
stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - At tt the loop settled with the ring 1.3 % slow and the output's edge
       grid jumping back 300 to 370 ps at every injection, a −17 dBc
       component at 40 MHz, because the comparator sampled ring_p one
       recirculation gate before inj_p and resolved 145 to 232 ps after
       ref_clk. Opening the recirculation gate also unloaded ring_p.
     - misses reference_spur at every corner; pulls the lock code 46 LSB off
       the free-running code
     - Sampling switches on clk_n hold ring_p and ring_n for the comparator,
       and ref_clk copies x_p, which leads inj_p by one gate much as ring_p
       does. A copy of the recirculation gate loads ring_p with a copy of
       stage 1's input while sel is high, and a switched copy of the hold
       loads ring_p while the hold switches are open. benches/dev/tdc_timing.sp
       reads +0.8 (tt), +9.2 (ss) and -3.4 ps (ff), but in the injected ring
       of benches/dev/inject_grid.sp the TDC still changes sign with the
       ring's edge 82 ps (tt) and 116 ps (ff) late, so the static error there
       is -67 and -142 ps (signoff/pending, static_error).
     - benches/dev/tdc_timing.sp prints static_error_ps at each corner and
       polarity; the loop bench prints static_error_ps (mean grid jump over
       the integer run's settled cycles) beside ref_spur_dbc.
   * - R9
     - Acquisition at 1 LSB a cycle walked 278 to 244 for 34 cycles at tt and
       was still walking after 40 at ss.
     - blocks lock_typical and lock_corners
     - Geared tracking filter: 8 LSB a cycle, halved at every change of the
       corrected sign down to 1 LSB, then 2^-5 LSB once locked; the gear
       restarts whenever the preset is loaded, and at 2 LSB after a change of
       operating point that carries the code over.
     - tb_tracking_filter (exact steps of every gear); tb_acquire locks from
       64 and 12 LSB off on both sides within the first lock window;
       tb_gear_restart; logic bench case start_64_off; loop bench locks from
       12 LSB below the free-running estimate with no injected pre-run.
   * - R10
     - The loop bench cost 55 CPU minutes at tt and ss and was stopped at 80
       at ff, against 30 a corner.
     - CI overruns, above all on a 2-core machine
     - rshunt on the loop decks; ring and DTC figures on reduced copies of
       the top (ring loop without the reference path, reference path
       without the ring); one start-up for the fractional and integer
       parts, the switch taken as soon as the lock flag rises; the split
       (settling run on fitted behavioural blocks, then transistor periods
       started from its codes) at ss and ff; static code bits through 2 kohm
       in place of 28 kit buffers.
     - loop bench prints cpu_min at every corner; make check ends with
       signoff_cpu_min, the CPU of the whole sign-off run.
   * - R11
     - An integer run started from reset at the fractional run's settled code
       starts 2.2 % off and can't fill a lock window in 12 cycles.
     - misses reference_spur
     - Integer mode follows fractional lock in the same transient. The logic
       turns injection off for one update, carries its code over moved by
       the difference of the two presets (the measured DAC gain), restarts
       the gear and clears the lock windows; the spur is taken over the last
       8 cycles once the corrected sign alternates and every count is 11.
     - tb_acquire switch case; loop bench prints integer_settled,
       integer_sign_changes and the spur cycles.
   * - R12
     - Loss of lock on a 4-LSB integrator drift trips on 1 to 3 mV of vdd
       drift, and the gear's first step then puts 117 ps on the output.
     - drops lock in service
     - The lock detector takes no input from the integrator. The windows are
       cleared whenever injection is off and on a loss of lock, and an
       integrator within 4 LSB of a DAC end for 64 updates reruns the band
       search one band over.
     - logic bench cases slow_drift (48 LSB over 12,000 cycles, no loss of
       lock) and dac_end.
   * - R13
     - At ss the band search can leave the free-running code 24 to 256 LSB
       from the lock code, and with a 46-LSB pull the integrator pins at 0.
     - blocks lock and cold start at ss
     - Target lowered by the code under injection (register SEARCH), and a
       result within 32 LSB of a DAC end takes the next band.
     - logic bench case dac_end; tests/test_controller.py search case.
   * - R14
     - The regulators settle in 12.5 to 14.2 us from a supply ramp.
     - misses lock_time or starts on a moving vreg
     - rst_n released at least 25 us after vdd is in range; the sequencer's
       wait is a register (WAIT, 16 updates by default).
     - model bench prints cold_start_us beside lock_us; the datasheet's
       reset requirement waits for the datasheet (signoff/pending).
   * - R15
     - tap_n drives nothing while tap_p drives the divider and the output
       buffer.
     - eats the swap misalignment budget
     - A dummy of tap_p's load on tap_n.
     - ring bench prints stage_rise_ps, stage_fall_ps and stage_skew_ps (1.1,
       0.2 and 2.0 ps at tt, ss and ff).
   * - R16
     - A model that takes the lock code from free-running frequencies starts
       46 LSB away from the transistors.
     - misses model_agreement
     - The model takes the code under injection from injected transistor
       cycles at each corner (model bench).
     - loop bench, model_error_pct (signoff/pending, model_agreement).
   * - R17
     - The ring bench resets a balancing resistor after each code change, so
       its range rows never see the regulator settle by itself.
     - can hide a regulator that sags at band ends
     - Band-end frequencies checked once per corner with the regulator alone
       setting vreg, outside CI.
     - benches/dev/supply_band_ends.sp: within 0.8 % of the ring bench at
       every corner (doc/design_notes.rst).

4 Review of the corners landing
-------------------------------

The landing with the whole controller, the model and the corners was
reviewed by rerunning the whole sign-off on a clean clone, by reading its
cells, benches and logic, by running held-out cases through the logic with
the project's own plant, and by working concrete cases through the revised
plan with small behavioural models stepped once a reference period (R26 to
R30). Figures from the loop bench below come from ``signoff sim`` runs of
the loop bench at each corner on the schematic with the logic of this
revision (doc/design_notes.rst, section 6). The time-offset compensation,
the model's comparison after a trim step and the crossing fixes are now
built; what each still misses stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The loop balances its detector, not the output. The fractional grid
       jump at out was -72.4 ps at tt and -135 ps at ff, because the TDC
       decides 82 ps (tt) and 116 ps (ff) from the point where injection
       leaves the grid unmoved, and 50 ps at ss, 1.14 V, -40 C.
     - misses reference_spur at ff, and at tt by its margin
     - Time-offset compensation: a skipped injection every 16th period and a
       6-bit trim of the TDC's clock moved from the decision after the skip
       (rtl/offset_compensation.sv, cells/dtc_fine_mux.spice), settled
       loop runs (R19), and the TDC's dummy hold given the input pair's
       gates, which takes the second period after an injection from -10.4
       to -0.4 ps at tt.
     - loop bench at tt (signoff sim at c0b18e3): the integer run with the
       twin's settled trim 39 gives static_error_ps -5.9 and ref_spur_dbc
       -40.99. The twin there leaves out a skipped period's own
       disturbance, which the model bench measures at -19 to -31 ps at tt
       and ss, so the product's compensation settles a few codes off and
       the model puts the static error at -19 to -30 ps (signoff/pending
       static_error, skip_disturbance). The third period's speed-up after
       an injection, -24.1 ps, is not removed (injection_speed_up).
   * - R19
     - vreg climbed 5 to 10 mV over the first 400 to 600 ns of every loop run
       while the ring decks held it about 10 mV lower, about 24 LSB at tt
       and 40 at ss, so the integer code walked and no spur was measured.
     - blocks reference_spur and model_agreement
     - Start levels of both regulators and the ring, generated by
       benches/dev/start_levels.py, in every transistor deck of the loop and
       model benches; ring curves measured at the regulator's own vreg; an 8
       LSB DAC step from settled levels (benches/dev/dac_step.sp).
     - loop bench prints vreg at the start and end of every run; the DAC
       step meets its budget at tt and ff and not at ss (signoff/pending
       dac_step_tail).
   * - R20
     - model_error_pct came from the acquisition transient, with a parameter
       fitted to the compared run and a one-injection shift.
     - misses model_agreement
     - A third integer run on transistors at every corner steps the trim by
       about 100 ps of ref_clk after 8 injections with the gear held at
       1 LSB, and its detector error over the next 10 periods is compared
       with the model's from the same code, trim and error
       (squedge.measure trim_step_mismatch_pct, with known-answer tests).
     - loop bench at tt (signoff sim at c0b18e3): 31.7 %, against 20, with
       the run started 11 LSB below the transistors' code; the runs now
       start from the twin's code (signoff/pending model_agreement).
   * - R21
     - At ss and ff the split's transistor periods passed a sign check with
       a free threshold, which fully reversed decisions could pass.
     - lock_corners can pass with a wrong sign
     - The transistor runs start in acquisition 7 LSB below the settling
       run's code with the gear held at 1 LSB (CONTROL[3]), and the code must
       end at least 3 LSB above its start.
     - loop bench prints transistor_correction_ok (fractional, ss and ff)
       and integer_correction_ok (every corner); squedge.measure
       code_correction has known-answer tests.
   * - R22
     - At tt the loop bench judged lock with windows of 16 cycles and 4 sign
       changes and left fractional mode about three periods after the flag
       rose.
     - lock_typical shows reaching, not holding
     - The product's windows (32 cycles, 8 sign changes) and 8 more periods
       after the flag with right counts and swaps.
     - loop bench at tt prints lock_cycle and lock_held_intervals.
   * - R23
     - Locked at FCW 11.25, a write of 10.6 restarted from the preset, 140 LSB
       from the new lock code, and relocked after 540 us.
     - a change of channel takes half a millisecond
     - An FCW write with CONTROL[1] set carries the tracked code moved by
       the word's change times SLOPE; a carried code within 32 LSB of a DAC
       end runs the band search.
     - logic bench case fcw_carry, a listed miss: 10.1 lies at code 4.5 of
       band 7 in the tt plant, so the band search runs and relock takes
       about 131 us (signoff/pending fcw_carry).
   * - R24
     - A 5 % supply step lost lock three times within 38 cycles, and with the
       failure count never cleared the third loss started a band search
       that left the output unlocked for about 515 us.
     - loses the output for half a millisecond on a supply step
     - The failure count is cleared once lock has held a full window, and a
       loss of lock recovers from the tracked code.
     - logic bench cases supply_step_5pct and supply_step_2p5pct.
   * - R25
     - At ss, 1.14 V, -40 C the fastest band reaches 483.9 MHz; with ss
       devices and bcs passives the fine span is 0.97 coarse steps and taps
       14 and 15 give no edge.
     - range and DTC coverage fail inside the specified conditions
     - The coarse line's pulse is ended by a latch set three stages past
       tap 15 in place of the rhigh-cmim timer, and the fine node is charged
       by its pmos alone, without the rppd, so the fine slope follows the
       transistors as the coarse step does. The cold top band is treated
       under R30.
     - benches/dev/crossings.toml rows at slow-cold, fast-hot, ss with bcs
       and ff with wcs (signoff sim, schematic, doc/design_notes.rst): every
       tap steps at every crossing and the fine span is 1.17 to 1.65 coarse
       steps. At slow-cold the fine step is 4.58 ps and the last tap rests
       at 8.61 ns, both missed (signoff/pending crossing_dtc_slow_cold), and
       ring.sp still stalls there (crossing_benches).
   * - R26
     - A trim stepped in whole 6 ps codes every 16th period outruns tracking
       at ss and runs rail to rail, tripping false losses of lock.
     - breaks holding lock
     - The trim is 6.6 fixed point and moves a quarter code a skip, shifted
       right by STEP[9:8]; each whole-code change moves the integrator by
       the TRIM feed (2^-5 LSB a code), and 4096 updates at either rail
       raise cal_fail.
     - logic bench cases compensation_from_rail (trim from 63 to 21.5
       against a null of 22.2, residual jump -0.4 ps, lock held),
       compensation_noisy_ss (over 20000 cycles at 5.9 ps an LSB, no loss of
       lock, no cal_fail) and compensation_out_of_reach (cal_fail after
       4096 cycles at the rail), from signoff sim of the logic bench at
       df69304.
   * - R27
     - A 5 % supply step drifts the ring past capture, where no run of equal
       signs forms and a 64-cycle count can't see 3 %; a 2.5 % step left
       locked high with the output 3 % off. The plant realigned the ring at
       any error.
     - the output is off frequency while locked says otherwise
     - 12 equal signs while locked raise the step to 2 LSB a cycle, halving
       back; lock and loss of lock check divq at the rising edge of ref_in,
       which changes exactly every second period while the ring is
       captured; the plant carries the measured pull and numbers its edges
       on from the last one.
     - logic bench cases supply_step_5pct and supply_step_2p5pct, in which
       the fast tracking keeps the ring inside capture, so the loss of lock
       on a misplaced terminal count is exercised only by the twin's tests
       (signoff/pending injection_capture).
   * - R28
     - The integer runs as first revised started in lock at 2^-5 LSB a
       cycle, took the spur with a planted error, and compared the model on
       a step that could not fail.
     - lock_corners' correction unproven; spur from an unsettled loop
     - Integer runs in acquisition with the gear held at 1 LSB and the
       settled trim, the spur from the last 8 settled cycles; the trim-step
       comparison of R20.
     - loop bench prints integer_correction_ok, integer_settled,
       static_error_ps, ref_spur_dbc and model_error_pct at every corner.
   * - R29
     - With the product's windows the tt fractional run needs 51 to 60
       periods, 35 to 50 CPU minutes.
     - loop_cpu missed at tt
     - Start from settled levels; the integer run beside it as its own
       ngspice run.
     - loop bench prints each run's CPU; the tt fractional run still takes
       more than 30 CPU minutes (signoff/pending loop_cpu).
   * - R30
     - Scaling the cold bias alone fixes one range crossing by breaking the
       other, which leave under 1 % between them.
     - range_high or range_low fails at a crossing
     - The beta multiplier's resistor is 6.8 kohm of rppd in series with
       2 kohm of rsil, whose positive temperature coefficient holds the
       current flatter (7.04 uA at slow-cold, 16.5 uA at fast-hot). The
       fast-hot end now holds (band 15 at DAC 0 380.0 MHz against 388). At
       slow-cold the top band follows vreg (2.7 % for 1 % of vreg) rather
       than its starve current and reaches only 485.3 MHz against 515, so a
       vreg that rises when cold or a wider ring span is still needed.
     - benches/dev/crossings.toml at fast-hot and benches/dev/ring_vreg.sp
       at slow-cold (schematic, doc/design_notes.rst); the cold top stands
       on signoff/pending crossing_ring_top.

5 Review of the compensation landing
------------------------------------

The landing with settled loop runs, the capture-aware lock and the
time-offset compensation was reviewed by rerunning the whole sign-off on a
clean clone of 514de72 on an otherwise idle machine, by reading the loop
waveforms of that run, by running held-out cases through the logic with the
project's own plant, and by auditing every figure that decides a row. A
second reading worked the revised lock plan through the logic's twin
against the plant (R40 to R44). The fixes below were then built, and the
figures in the last column come from the sign-off run of 93afc4c (schematic
and model, as each says) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The split's correction at ss and ff asked only that the mean of the last
       6 codes lie 3 LSB above the start, so a code that climbs to the end of
       the run (rise 6.5) or a 28-period ramp (25.5) passed.
     - lock_corners could pass on a loop that never balances
     - The tail must also be settled: at least 2 sign changes and a code span
       of at most 4 LSB over the last 6 updates
       (squedge.measure.code_correction and settled_tail). The rise has no
       upper bound.
     - tests/test_measure.py with tests/cases/loop_correction_climb.csv,
       loop_correction_ramp.csv and loop_correction_walk.csv, each refused;
       loop bench at ss and ff: the split runs at ss and ff settled with rises
       of 12.5 and 9.5 LSB.
   * - R32
     - The integer run's correction gated nothing, and static_error_ps was
       printed before the settled test.
     - reference_spur judged on an unsettled or uncorrected run
     - ref_spur_dbc and static_error_ps only from an integer run that is
       settled, corrected and started settled (squedge.measure.withheld);
       otherwise a note and no figure. The integer run's correction is judged
       over its 8 spur cycles, because the 3-up-3-down limit cycle of the ff
       DAC step changes sign once in some spans of 6.
     - tests/test_measure.py with loop_integer_unsettled.csv and
       loop_integer_uncorrected.csv; loop bench: settled and corrected integer
       runs at tt, ss and ff give ref_spur_dbc -40.66, -38.85 and -39.90 dBc
       and static_error_ps -1.8, +18.9 and -7.3 ps.
   * - R33
     - At ff the loop bench's detection deck lost its injected edge from the
       4th injection on, because the ring's own edge, started from the settled
       levels with its own phase, passed ahead of sel at every injection, so
       the deck never moved its code into capture. ff ran uncompensated while
       the table implied a settled trim.
     - no settled trim, no compensated run and no model figure at ff
     - One detection deck, benches/detect.sp (R36), acquires its code against
       tdc_q with the logic's gear (8 LSB halved at each change, nine
       decisions), which walks a ring that runs ahead into capture. Where a
       deck still fails, the bench prints a note and no trim figure.
     - loop bench at ff: the deck acquired code 224 and found the trim change
       at 30.5, the twin settled the trim at 20, and the compensated integer
       run gave -7.3 ps and -39.90 dBc (it was -31.8 ps and -35.54 dBc from the
       reset trim).
   * - R34
     - compensation_noisy_ss preset the trim at its null, so it passed with the
       compensation frozen.
     - the one fractional-word compensation case could not fail
     - The trim is preset 8 codes from its null, and skips after lock are
       required.
     - logic bench case compensation_noisy_ss: passes in the logic bench (0
       failures, 20 cases, 1 listed miss).
   * - R35
     - A vreg drift of 1 mV or more over a loop run only printed a note.
     - loop figures from runs that did not start settled
     - Such a run gives no locked, ref_spur_dbc, static_error_ps or
       model_error_pct (squedge.measure.start_drift).
     - tests/test_measure.py with tests/cases/loop_vreg_climbing.txt; loop
       bench: vreg moved at most 0.70 mV over any run (tt fractional run), so
       every run stands.
   * - R36
     - The trim-step run started 6 LSB below the transistors' balance, so the
       step landed on a moving loop (28.8 % at tt, 27.7 % at ss), and the two
       detection decks disagreed (code of zero jump 41.7 against 38.8 at tt),
       the loop bench's with a kit buffer in place of dtc_coarse.
     - misses model_agreement
     - The trim steps by about 100 ps of ref_clk inside the integer correction
       run, after its settled spur cycles, and the model starts from the
       logic's code and trim and the transistors' error at the step. One
       detection deck with the whole top, dtc_coarse included, serves the model
       bench and the loop bench. This is the third recorded attempt on the
       comparison.
     - loop bench model_error_pct: 17.8 % at tt, 10.8 % at ss and 52.5 % at ff.
       At ff the transistors follow the model a period late after the step,
       which is not traced, so model_agreement stays on signoff/pending with
       its three recorded attempts.
   * - R37
     - The results table quoted a failed sign-off run and CPU figures of a
       loaded machine, and signoff/pending held rows that were met.
     - the table misstated what was run
     - Every figure of the table comes from one complete sign-off run of one
       commit on an otherwise idle machine; met rows left signoff/pending, and
       kit_include became a design note.
     - README section 1 and signoff/pending, from the run of 93afc4c
   * - R38
     - lock_us was the first rise of locked at the exact preset code, and from
       a preset 32 LSB fast about a quarter of start phases raised locked with
       the code 10 to 36 LSB off its balance.
     - locked high on a false lock inside the preset error
     - The two-stage lock of R40 to R43. lock_us is the worst of 40 runs
       (presets 1.3 % fast and slow, 20 start phases each) and counts a lock
       only from the update on which locked stays high with the code within 8
       LSB of its settled value (model.loop.held_lock). The logic bench's
       start_off allows 64 more cycles, since the second stage needs the code
       steady over the 64 updates before the rise.
     - tests/test_model_lock.py (a false lock 20 LSB off, a lock that drops,
       worst in both orders); model bench lock_us: 7.0, 8.7 and 5.0 us at tt,
       ss and ff, no false rise and no missed run in 40 a corner.
   * - R40
     - With a skip every 16 periods the second stage could not raise locked
       before about update 69, beyond the tt transistor run.
     - lock_typical could never see the flag
     - Until locked a skip comes every STEP[13:10] updates (4), and the tt run
       from the presets runs up to 100 periods.
     - loop bench at tt: locked rose at update 85, 80 updates after injection
       started, and held 11 periods with every ratio right, but the run took
       59.0 CPU minutes for 94 periods against 30 (signoff/pending loop_cpu).
   * - R41
     - A false balance near half a ring period makes the skip reading a coin
       toss, and 16 of 240 runs raised locked with the code 19 LSB off.
     - locked high on a false lock
     - locked also needs the code within 4 LSB over the 64 updates before the
       rise (four whole blocks of 16 updates and the current one).
     - logic bench cases start_fast and start_slow at the tt, ss and ff gains,
       20 phases each: no lock with the code more than 8 LSB off over 120
       starts, and 0 of 1,600 in the twin (doc/design_notes.rst, section 1).
   * - R42
     - One reading ended the whole-code walk, so locked rose with the trim 16
       codes from its null at ss.
     - locked before the compensation converged
     - The walk ends at the second change of the readings' sign in a row, and
       quarter-code steps follow it until lock, because whole-code dither at
       the ss gain kept the code 5 to 7 LSB wide.
     - logic bench start_fast_ss and start_slow_ss, static error after lock:
       worst static error after lock -11.9 ps over the 40 starts at the ss
       gain, every start locked within 9.9 us, and 12.6 ps over 40 twin runs
       (fe274d0).
   * - R43
     - A trim short of range walked to its rail and the acquisition time-out
       searched the bands forever, with neither locked nor cal_fail.
     - a part short of trim range fails silently
     - A trim held at a rail for 4 readings raises locked and cal_fail
       together; the time-out waits while the trim walks whole codes.
     - logic bench compensation_out_of_reach: locked and cal_fail rise at the
       same update.
   * - R44
     - At ff one DAC LSB moves the ring 23.2 ps a period, so 32 LSB is 3.3 %,
       outside capture, and the plant reapplied its start error at every
       restart of injection.
     - lock_time over ±32 LSB failed at ff
     - Preset errors are stated as ±1.3 % of frequency, and the plant applies
       its start error at the first injection only. The DAC step at ff waits
       until the specification is built.
     - tests/test_model_plant.py; model lock_us and the logic bench's start
       cases at the ff gain: lock_us met at ff (5.0 us); 3 of 400 twin runs at
       the ff gain settle at an alias and never lock (signoff/pending
       ff_acquisition_alias).
   * - R45
     - A write at the first or second falling edge of ref_in after rst_n
       rises is lost, so a start from presets runs the band search.
     - lock from presets missed
     - README section 3 says when writes are taken.
     - README
   * - R46
     - From reset registers the model never locked at tt and misaligned the
       swap 20 to 25 ps, because R and g came from each corner's DTC bench.
     - lock and swap rows missed
     - R by a dithered split, LMS geared from acquisition.
     - lock_time_words, misalignment_words
   * - R47
     - From reset the calibration missed lock and alignment at words near an
       integer or with four residues.
     - lock and swap rows missed
     - g learns from large changes of u, R from small; lock waits for g;
       the boost starts at 2 LSB.
     - lock_time_words, misalignment_words

One more fault costs performance but misses no row, so it waits until the
specification is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The time-offset compensation raises the model's jitter from DTC
       quantization and DAC dither at tt (2.98 to 3.24 ps rms at FCW 11.25
       against 1.51 to 2.42 ps at FCW 11), because the DAC wanders while the
       trim dithers.
     - costs 0.3 to 0.9 ps of the jitter budget
     - Not built. Once the trim has settled its moves must not disturb the
       integrator by more than the DAC's own dither.
     - model bench jitter with the compensation on and off, when built
