Design review
=============

The plan was reviewed before design work began, in three independent readings given only the
requirements, the plan and the limits. The table keeps each fault that was shown with a concrete case,
its severity, the fix taken into the plan, and the test or run that covers it here. A finding whose
test belongs to a later part of the design names it and stands on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - CKR is REF caught by the second CKV falling edge, so the counter sees one or two rising edges
       between REF and CKR depending on the CKV level at REF. At FCW 30.75 the acquisition phase error
       reads -1, -1, 0, 0 UI on top of the true error and the loop parks half a period off.
     - serious
     - The count is referred to the REF edge as N = COUNT - 1 - [t_r < t_f]. Inside the retiming
       flop's aperture (t_f within two coarse taps of 0 or T) the integer part is the previous cycle's
       plus FCW. Lock detection and hand-over use the fraction-only phase error.
     - Loop logic testbench case fcw_30p75 in pytest (acquisition into tracking with COUNT made at the second CKV falling edge, behavioural blocks), run and passing. ``loop.count_errors`` on transistors stands on the pending list.
   * - DR-2
     - With alpha = 2^-3.5, rho = 2^-10 and two cycles of latency the bandwidth is 2.73 MHz, above the
       2.6 MHz limit at nominal gain.
     - serious
     - Exactly two cycles of latency with alpha = 2^-4 + 2^-7 and rho = 2^-11 + 2^-13: 2.02 MHz and
       0.78 dB, 1.58 to 2.51 MHz at 0.8 and 1.2 times the loop gain.
     - Model tests in pytest (2.02 MHz and 0.78 dB, 1.58 and 2.52 MHz at 0.8 and 1.2 times the gain), run and passing. ``model.bandwidth_mhz`` and ``model.peaking_db`` at every corner are pending until the DCO gain calibration exists.
   * - DR-3
     - The SUD reading of one coarse delay is the same integer every cycle (3 for 22 ps over 6 ps), so a
       K_res taken from it alone has no fraction, and the seam error reaches 0.67 to 0.95 step at every
       coarse tap.
     - serious
     - K_res is known to 1/16 step from a code-density count of the residue codes while the DCO runs
       free. The SUD reading checks the range and flags drift.
     - Loop logic testbench: K_res within 1/16 of 3.67 from a model TDC with a seam, and the cases near 4 below, run and passing. ``tdc.error_steps`` is pending because the Vernier arrays do not yet give usable codes.
   * - DR-4
     - With the loop closed, the integral path drives a static 30 ps offset to zero within about 3 us,
       so the monitor reads about 0 ps.
     - serious
     - The monitor case holds the codes with the model's DCO at exactly FCW times f_REF, applies the
       step and reads the first whole 256-cycle window. A second, closed-loop case expects a mean near
       zero.
     - The logic bench's monitor case (codes held with the model's DCO exact, a 30 ps step, 32.1 ps
       in the first full window; closed loop -0.01 ps), run and passing, and ``model.monitor_mean_ps``
       with the logic's monitor in Icarus (29.6 ps at tt in a design run), pending at ss with the
       model bench.
   * - DR-5
     - COUNT changes 0.31 to 0.63 ns after REF, so sampling it on REF rising after the clock tree
       takes either count or a mix, up to three bands off in band search.
     - moderate
     - COUNT and the TDC codes are sampled on REF falling, where they have been settled for about 3 ns.
       The flow gets COUNT's input window relative to REF.
     - Loop logic testbench with COUNT changing 0.35 ns after REF, run and passing. The transistor counter's upper bits settle up to 1.26 ns after CKR (ss), still well before REF falls. The flow's input window is pending with the flow.
   * - DR-6
     - Locked at FCW 30.25, a write of 31.25 leaves the DCO 130 MHz low while the fraction-only phase
       error stays quiet and lock stays asserted.
     - serious
     - An FCW write while enabled restarts the sequencer at band search, and the lock detector checks
       the count's advance against the accumulator over each 256-cycle window.
     - The logic bench's FCW writes from 30.25 to 31.25 and to 31.26 while locked, run and passing
       (lock drops within 3 cycles and the loop relocks), and the lock detector's count check in its
       own testbench (a step of 2 passes, 3 fails).
   * - DR-7
     - Twice the distance between rising and falling readings gives 0.9 T or 1.1 T at 45 or 55 % duty,
       so epsilon steps across the lock point.
     - serious
     - T_fine is the mean of (t_r - t_f) over cycles with t_f < t_r plus the mean of (t_f - t_r) over
       the others, exact at any duty, updated only when both sets hold 32 of the last 256 cycles.
     - Loop logic testbench at FCW 30.00 with 45 % and 55 % duty and landings held in one CKV phase (T_fine within 1 %), run and passing. The TDC bench at ss and ff is pending with the TDC.
   * - DR-8
     - The whole deck at 200 points a cycle for 12 reference cycles takes about 60 minutes, past the
       default 30-minute run limit, and CI recomputed at the plan's accuracy overran.
     - serious
     - The loop bench runs the deck once with an 80-minute limit, the deck is capped at 1,320 devices,
       the longest benches start first, and CI is budgeted at about 80 minutes.
     - Every bench prints ``devices``, ``points`` and ``cpu_s``. A shortened run of the loop bench's deck at tt (schematic, 1.6 reference cycles, started by a script outside the project) took 63 ms a time point at 1,251 devices, so 2 + 10 cycles take about 80 minutes. The T/50 against T/200 check of the loop bench is not yet run.
   * - DR-9
     - 64 TDC offsets at 200 points a cycle take 29 minutes a run, and the DCO bench at 20 points a
       cycle reads 0.8 % low.
     - serious
     - 32 conversions give 64 offsets at T/50, justified by a recorded T/200 run, and the DCO bench runs
       at 50 points a cycle on the range ends and both sides of every binary carry.
     - The dco bench runs at 50 points a cycle over the range ends and both sides of every binary carry at both fine ends, at tt, ss and ff. The recorded T/200 run of the TDC and the 20, 50 and 400 point comparison of the DCO are not yet run.
   * - DR-10
     - 21 reference cycles of the settle deck leave 23 ps rms over the last 16 after a 0.25 UI step.
     - serious
     - The settle bench runs at least 40 reference cycles with XSPICE digital DCO and counter.
     - ``settle.phase_error_rms_ps`` at every corner, printed beside the model's prediction for the
       same step (settle bench, 48 cycles, rms over the last 16).
   * - DR-11
     - The counter needs 162 devices at the 9-transistor flip-flop minimum, and a TDC of kit flip-flops
       about 1,150, past their caps.
     - serious
     - Caps of DCO 250, TDC 750, counter 200, retime 30, bias 30 and outbuf 60; sense-amplifier samplers,
       only array #1's residue registered, TSPC flip-flops throughout the counter. The caps were
       revised by DR-28.
     - The MOSFET count of each flattened block, printed as ``devices`` by every bench from the
       netlist it simulates.

Review of the first loop
------------------------

The first loop was read again once its blocks, logic, model and benches had landed, with the tdc
bench rerun at tt and ff, the dco bench at ss, the settle deck at ff and small cell runs at tt, ss and
ff. The findings below were fixed in the plan before more design work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The TDC does not convert. Sense-amplifier samplers with no latch keep following the gated CKV,
       the slow Vernier line carries a 4 GHz clock whose pulses die within four stages, start and stop
       come from different gate families, and SUD1 and SUD2 are one inverter apart instead of one tap.
     - serious
     - Two leaf cells, ``tdc`` and ``vernier``. REF enters as a step, a window ends at a late tap, the
       pseudo-differential chain has one tap a stage, the samplers are edge-triggered and hold until
       the next REF edge, and start and stop each reach the Vernier as one edge a conversion. SUD1 and
       SUD2 come from two replica chain stages one tap apart.
     - ``tdc.fine_step_ps`` and ``tdc.error_steps`` at every corner and in the mismatch run, with the
       tap spacing and decision times that the tdc bench prints; the vernier bench on the block alone
       (``make vernier``). The Vernier meets its step at tt, ss and ff on its own bench. The tdc bench
       at tt converts every offset but reads 10.0 steps against one, at ss the TDC does not yet convert
       and at ff three conversions are unreadable, so both TDC rows stand on the pending list.
   * - DR-13
     - The closed-loop presets read both fine ends in one run 1.5 ns after a code step, which disturbs
       the bank for about 34 ns, and at another time step. At ff the loop deck started about 2 MHz
       high with 1.33 times the loop gain.
     - serious
     - One run for each code, as the dco bench measures, at the closed-loop deck's own maximum step,
       and the model starts from the deck's own frequency read in the lead-in.
     - ``loop.step_error_pct`` (pending with the loop), and ``make presets-check``, which at tt read
       the same fine gain as the dco bench's way (0 % apart) at T/100 and at the dco bench's own step.
   * - DR-14
     - The loop deck needs 82 to 86 minutes against its time-out, the settle deck about 58 minutes
       against 30, and every operating point of the first-cut latches falls back to source stepping.
     - serious
     - The loop bench runs one lead-in and ten measured cycles at 100 points a DCO cycle, the settle
       stand-in drives CKV into the transistor blocks only in windows around the REF edges, and
       latches and tanks get initial conditions.
     - The ``devices``, ``points`` and ``cpu_s`` that every bench prints, and CI's own run time. A
       development run of the loop deck (lead-in and two cycles) took 917 s for 11,860 points, so the
       bench's deck comes to about 45 minutes. The settle bench took 51 minutes at tt against the plan's
       20, and is on the pending list for it. The recorded run at 200 points a cycle
       (``make loop-t200``) is not yet made.
   * - DR-15
     - Both closed-loop benches ran the logic in tracking, so COUNT, the retiming and the aperture never
       acted on transistors, and a missing CKR edge merged two cycles without a count error.
     - serious
     - The settle bench runs in acquisition, and a reference cycle counts as an error unless it holds
       exactly one CKR edge and the right COUNT increment.
     - ``settle.phase_error_rms_ps`` and ``settle.count_errors``; ``loop.count_errors``; tests in
       pytest whose waveforms drop, add or move a CKR edge, run and passing. The settle bench in
       acquisition counted no error in a short run at tt.
   * - DR-16
     - The longest path of the loop logic runs from K_res through the aperture compare and the PI
       multiply to the code, and the first estimate missed the slow corner by about 7 ns.
     - serious
     - Slowly varying products are registered in earlier cycles, which keeps exactly two cycles of
       latency.
     - The latency test in the gain testbench (``tests/rtl/tb_gain.sv``, pytest), run and passing.
       ``flow.setup_slack_ns`` is pending with the flow. Yosys's longest path after mapping to
       generic gates reads 130 levels on the phase detector and filter, against 121 before, because
       the gain normalisation is now a run-time input.
   * - DR-17
     - Doubling alpha, rho or the whole loop gain in the logic still passed every test.
     - moderate
     - A logic test kicks the phase error and checks the code step and the integral step that follows.
     - The gain testbench in pytest, run and passing, which fails on copies with alpha, rho or the
       gain normalisation doubled.
   * - DR-18
     - The aperture and the K_res count window were typed for 22 ps taps. With 43 ps taps the loop
       slips a whole UI at FCW 30.001 and K_res reads 1.5 % low.
     - serious
     - The aperture is two coarse taps computed in the logic, the count window follows T_fine/K_res,
       and T_fine is updated only from landings spread over at least eight phases.
     - Loop logic testbench cases at 30, 40 and 56 ps taps at FCW 30.001 and 30.75 in pytest, and the
       logic bench's cases at the same taps, run and passing. The window is two taps wide, one tap
       (K_res fine steps) either side of the retiming flop's decision, computed in the logic from the
       K_res in use. In tracking T_fine moves only after a 1,024-cycle window that fills 16 phase bins.
   * - DR-19
     - Near FCW integers the TDC quantisation error is a slow sawtooth inside the loop bandwidth,
       2.5 ps rms at tt and 3.6 ps at ss.
     - serious
     - DITHER[2:0] on REF ahead of the chain, with each bit's delay learnt in the logic and subtracted,
       and FCW 30.0000 and 30.0001 among the jitter cases.
     - The model's jitter cases include FCW 30.0000 and 30.0001 (model bench, design runs at tt and
       ff), and the logic bench locks at FCW 30.0001 with the dither. The tdc bench does not yet
       measure the dither's delays on transistors, which stays on the pending list.
   * - DR-20
     - The DCO's drift from -40 to 105 C in lock outruns the fine bank, and a coarse step kicks the
       phase by up to 0.37 UI.
     - serious
     - The coarse steps next to the chosen band are measured at start-up, and in tracking the coarse
       code moves by one with the integrator corrected by that step's measured gain.
     - The logic bench's coarse step in lock (a 12 MHz drift), run and passing, and the model's drift
       case (``model.drift_phase_ui``, 0.013 UI at tt over a measured 33.8 MHz drift), which is
       pending at ss with the model bench.
   * - DR-21
     - The SUD reading could be sampled after it cleared, and the code density assumed a sweep that a
       DCO near a multiple of f_REF does not make.
     - serious
     - The tdc registers the SUD reading and holds it through the REF rising edge, and the sequencer
       steps the fine code during the count and checks that the taps are hit evenly.
     - The tdc bench's SUD readings after the next REF rising edge, and the logic bench's cases with
       a DCO parked 10 kHz from 31 f_REF and at FCW 30.75, run and passing (the parked case reads
       K_res 3.73 against 3.67, just inside 1/16).
   * - DR-22
     - At ss, code 0, the core barely starts with the coil's series resistance 20 % high and stops at
       30 %.
     - serious
     - A small-signal loop gain of at least 2 at ss, code 0, with 30 % more coil resistance, as a row
       of the project's own configuration.
     - Not built yet; on the pending list.
   * - DR-23
     - At the slow corner's top of range CKR crosses mid-rail three times and the counter miscounts at
       4.32 GHz.
     - serious
     - A static last stage in the retiming flop, full-cycle paths in the counter, and the counter bench
       at each corner's highest frequency with a swept REF phase.
     - Not built yet; on the pending list.
   * - DR-24
     - The dco bench read duty and band frequencies during start-up and loaded CKV with 50 fF.
     - moderate
     - Measure after 20 ns, CLKP and CLKN duty within 0.5 % of each other, CKV loaded by the real
       input stages.
     - Not built yet; on the pending list.
   * - DR-25
     - The fine bus settles through 110 kOhm in about 31 ns, a pole near 5 MHz in a 2 MHz loop, and
       forward-biases off varactors at ss.
     - serious
     - About 10 kOhm of kit resistor, the bus biased at 0.15 to 0.2 V, and a smaller series MIM.
     - Not built yet; on the pending list.
   * - DR-26
     - The next conversion reaches array #1 about 0.26 ns after REF rises at ff, overwriting the SUD
       reading the logic samples on that edge.
     - serious
     - SUD fires at least 1 ns after REF falls, and an 8-bit static register in the tdc holds the
       reading through the next REF rising edge.
     - The tdc bench's SUD readings, and the logic bench's case with array #1 changing 0.2 ns after
       each REF edge, run and passing. The flow's hold slack on TDC_N is pending with the flow.
   * - DR-27
     - With thresholds at fine codes 16 and 48 a coarse step larger than half the fine range toggles
       the coarse code at the reference rate.
     - serious
     - The coarse code moves only past half the largest measured step plus the proportional swing,
       band search ends nearest the target, and the coarse code is retimed beside the bank.
     - The logic bench's 0.75-band step in lock, run and passing (two moves, no reversal, largest
       phase error 0.078 UI), and the gain testbench's 48-code step.
   * - DR-28
     - The loop bench sits at its time-out, and sixteen static arbiters do not fit a 280-device
       Vernier.
     - serious
     - Caps of tdc 520 and Vernier 320, 1,410 for the deck, the loop bench budgeted at 55 minutes
       with ``minutes = 90``.
     - The ``devices`` and ``cpu_s`` every bench prints, and CI's run time.
   * - DR-29
     - A 3-bit LFSR never gives code 0, and a plain mean learns its bit delays wrongly.
     - moderate
     - Three taps of a long LFSR, with each bit's delay learnt by correlation.
     - The dither testbench in pytest (all eight codes, known delays learnt within 1/16 step while
       the offset moves), run and passing. The logic bench's case at FCW 30.0001 learns bit 1 as
       0.3125 step against 0.24 and stays a listed failure on the pending list.

Second review
-------------

A second reading of the plan found five cases after design work had begun. Each was taken to the
shortest run or test that would show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - State
   * - R2-1
     - Band search ends cold and the die warms to 105 C in lock. The fine bank's 12 MHz cannot absorb
       the tank's drift, and stepping the coarse bank in lock kicks the phase past the loss-of-lock
       threshold.
     - A monotonic tracking bank that covers the simulated drift, moved in lock by steps the loop
       absorbs, and a model case that drifts from -40 to 105 C in lock.
     - Not built yet; on the pending list.
   * - R2-2
     - At FCW 30.0001 the TDC quantisation error becomes a slow sawtooth inside the loop bandwidth,
       1.7 to 2.6 ps rms, while the nearest jitter case (30.0005) lets the loop filter it.
     - Dither the TDC input with a calibrated delay spanning a fine step and subtract it in the logic.
       FCW 30.0000 and 30.0001 join the jitter cases.
     - Not built yet; on the pending list. The model already shows 1.12 ps at FCW 30.0005 (estimate).
   * - R2-3
     - The SUD reading sits in array #1's latches, which clear on the REF edge on which the logic,
       behind its clock tree, samples it.
     - The TDC registers the reading when the normalisation ends and holds it a whole reference
       cycle, and the logic samples it on REF rising.
     - Built into the TDC; not yet shown by a run, because the normalisation does not yet give
       usable codes.
   * - R2-4
     - With the integer part of K_res from the replica tap's SUD reading and the fraction from the
       code density, a ratio near 4 comes out a whole step short.
     - The code density gives the whole of K_res, and the SUD reading only has to lie between half a step above it and one and a half steps below it.
       Drift is judged against the SUD reading taken at calibration.
     - Fixed in adpll_kres. Testbench cases with K_res 4.02 (SUD reading 3) and 3.98 pass.
   * - R2-5
     - A free-running DCO close to a simple multiple of f_REF does not sweep the period evenly, so the
       code density is biased while the SUD check still passes.
     - Step the fine code through its range during the count and accept the result only when the
       coarse taps are hit evenly.
     - Not built yet (it belongs to the sequencer); on the pending list.

Review of the logic and the model
---------------------------------

The landed logic, model and rebuilt TDC were read again with the tdc bench rerun at tt, single
conversions at ss and ff with the internal nodes saved, the loop bench and a settle run at tt, the
DCO's noise deck at tt and ff with one noise output a device, the logic bench and pytest. A further
reading of the revised plan added DR-46 to DR-50, and cell measurements at three corners added DR-51
to DR-54. The plan's TDC section was rewritten from these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-30
     - The loop bench at tt has a valid TDC sample in 3 of 10 cycles and holds its code in the rest,
       and most of its correction is the DCO's start-up drift. Sign errors were taken against the
       float preset, so a held code read as a correct correction, and the period deviation reads the
       same for a frozen loop.
     - serious
     - ``phi_valid`` leaves the cosimulated logic. Detection errors count cycles without a valid
       sample or with a phase error more than two fine steps from the waveform's. Sign errors are
       taken against the held code, a held code counting as wrong while the phase error exceeds one
       fine code.
     - Not in the design yet. Loop and settle benches that count ``detection_errors`` and take signs against the held code, with known-answer tests of a held loop, are on the side branch ``lockrows`` (pending rows ``loop_bench_held_loop`` and the detection rows).
   * - DR-31
     - The start is CKV through ten MIM-loaded inverters and the stop a three-high stack on a shared
       dynamic node, so the residue gain is 1.42 and conversions 12 and 16 start a DCO period late.
     - serious
     - Static selection of tap Delta+m, a start replica of m chain stages with the same selection
       gates, edge-triggered flip-flops of one kind, and a span with the zero well inside it.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-32
     - A three-tap majority filter erases one-tap CKV runs, so 9 of 32 rising edges are lost at tt
       and K_res calibrates to 3.6 to 4.3 against 5.6 at ss with no flag.
     - serious
     - Raw decoding by the boundary rule that selects the stop, and logic tests on the tdc bench's
       own codes, one-tap runs among them.
     - The logic decodes raw boundaries with no bubble filter, and logic bench case ``one_tap_runs_30p75`` holds one-tap runs (13,336 of 33,107 conversions). The TDC whose stop uses the same rule is on the side branch ``tdc``, and logic tests on its own conversions wait for it.
   * - DR-33
     - Taps 0 to 3 carry no stack gates and the second rail starts late, so the stop taps average
       53.55 ps against bins of 49.45 ps.
     - serious
     - Every tap carries the same load, and the tdc bench prints the tap spacings.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-34
     - SUD1 and SUD2 reach the lines 116.9 ps apart and the reading saturates at 8.
     - serious
     - SUD1 and SUD2 from two adjacent rising outputs of a replica stage, agreeing with the density
       K_res within one code.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-35
     - At ss the bench's CKV runs at 36 % duty and the gating shrinks its pulses to 14 to 56 ps, so
       every tap reads 1.
     - serious
     - CKV through the transistor outbuf, and every pulse keeps 80 % of its width at ss with 45 %
       duty.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-36
     - The DCO reads -97.1 dBc/Hz at 1 MHz at tt and -93.4 at ff, 96 % of it the bias block's noise
       through the 30 times tail mirror.
     - serious
     - The tail gate filtered to the low kHz (about 1 MOhm and 10 pF) with a switch across the
       resistor during the DCO start wait, and phase noise of at most -112 dBc/Hz at 1 MHz as a row of
       the project's own.
     - Not in the design yet. The filtered tail gate is on the side branch ``dco`` (-115.7 and -114.3 dBc/Hz at 1 MHz at tt and ff, estimate), pending rows ``dco_tail_filter`` and ``dco_phase_noise``.
   * - DR-37
     - The DCO drifts 11 fine codes between 2 and 25 ns, so the loop bench's correction is mostly
       drift and the model comparison reads 84.5 %.
     - serious
     - The fine bus through about 10 kOhm at 0.15 to 0.2 V, initial conditions on the bus, the tail
       filter and the tank, and a lead-in that ends within one fine code of the presets.
     - Not in the design yet. The 10 kOhm fine bus and the 20 ns dco bench are on the side branch ``dco`` and the lead-in check on ``lockrows`` (pending rows ``dco_fine_bus`` and ``dco_bench_settling``).
   * - DR-38
     - The K_res even-hit window moves with T_fine once the count ends, so a power-up at coarse 42
       flags ``kres_fail`` on all four tries.
     - serious
     - The window is frozen when the count ends.
     - Logic bench case ``kres_window_edge``, where the DCO drifts during the count: K_res calibrates on the first count, and the unfrozen window needs two.
   * - DR-39
     - Coarse steps are measured three bands either side while the drift from -40 to 105 degC needs
       about seven, and the logic loses lock twice on the ramp.
     - serious
     - Eight bands either side, and the model's drift case uses the logic's own step table.
     - Logic bench case ``drift_ramp_m33p8mhz``: coarse 59 to 66 in seven moves with no reversal and the largest phase error 0.039 UI. The model's drift case takes the logic's step table of eight bands either side (``model.drift_phase_ui``).
   * - DR-40
     - After an FCW write the locked bit falls but the sticky loss bit stays clear.
     - moderate
     - The loss bit is set whenever the sequencer leaves tracking for any cause but the host's
       disable, and the bench reads STATUS.
     - The FCW-write cases of the logic bench read STATUS, whose loss bit is set three cycles after the write.
   * - DR-41
     - The model's TDC is ideal with a typed seam, dither step and duty, and T_fine never adapts in
       lock at FCW 30.75, where the phase bins never fill.
     - serious
     - The model takes the tdc bench's readings against offsets, dither step and duty, and the logic
       adapts 1/T_fine in lock by correlating the phase error with the fraction.
     - The model bench takes the transfer table of its own 16 TDC conversions at the corner, the measured dither step and CKV's duty. The logic adapts 1/T_fine in lock while the dither runs (logic bench case ``tfine_5pct_in_tracking``); the pytest loop cases without the dither end within 1 %, as the K_res count sets T_fine from the period in taps.
   * - DR-42
     - The coupling bench toggles one fine unit from ideal sources on an ideal supply, with no other
       block switching.
     - serious
     - Every block that switches at the reference rate beside the DCO, with the code drivers on their
       own supply branch, and a fractional-spur figure of the project's own.
     - The coupling bench runs the whole analog deck with the codes and dither of the model's own lock sequence at FCW 30.75 and measures CLKP's f_REF line for ``model.ref_spur_dbc``. The model prints ``frac_spur_dbc``. The fit of the bus time constant is open (pending row ``model_bus_fit``).
   * - DR-43
     - The per-cycle logic path has 130 generic gate levels in 7.69 ns.
     - serious
     - The DCO gain normalisation folded into the registered weights, so the filter is shift and add,
       or a third cycle of latency with alpha = 2^-4 + 2^-8 and rho = 2^-13.
     - Not met. The gain is folded into the registered weights, but the path is 171 gate levels, and ``make logic-sta`` (a pre-layout estimate with the kit's slow library, not a gate) gives -14.85 ns of setup slack into the filter's flops (pending row ``logic_timing``); the flow's setup slack waits for the flow.
   * - DR-44
     - Dither bit 1 is learnt as 0.3125 step against 0.24, because the delays are held to 1/16 step
       and two taps repeat eleven cycles apart.
     - moderate
     - Delays held to 1/64 step, with taps that no short lag correlates.
     - Logic bench case ``dither_delays_learnt`` (delays held to 1/64 step, taps checked for lag correlation up to 64).
   * - DR-45
     - The impulse-sensitivity kicks are spaced from a given frequency and left a 102 degree gap, and
       flicker was combined through one square root.
     - moderate
     - Kicks spaced from measured edges, a failure when the largest gap exceeds twice the mean, and
       flicker summed device by device.
     - Not in the design yet; the noise bench's repair is on the side branch ``dco`` (pending row ``dco_noise_kicks``).
   * - DR-46
     - An arm made as a plain OR of held boundaries fires on a stale boundary or on the window's
       opening edge, 24 fine steps early.
     - serious
     - The arm is the selection taken a taps before the stop (a = 2), with a times the tap below the
       shortest DCO period less a set-up margin.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-47
     - An early decision leaves 1.5 to 2.8 ps below the span's lower end, and the m-tap mismatch can
       push the residue past it.
     - serious
     - The zero about 0.55 tap inside a span of at least 2 taps, and each m-tap sum printed against the
       replica.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-48
     - Partly filled end codes count as full, so K_res reads 5.1 for a true 4.6.
     - serious
     - The full-code mean over codes at least a quarter tap plus one code inside both ends.
     - The logic's density count takes its full-code mean inside a margin of a quarter tap plus one code (logic bench case ``kres_partial_end_codes``, K_res 3.668 for 3.67); with eight arbiters the margin is capped to leave two codes.
   * - DR-49
     - From 0.25 UI the loop is still at 0.123 UI after ten cycles, so the bench never measures in
       lock, and the logic's phase error differs from the waveform's by the TDC's fixed delay.
     - serious
     - Ten cycles started in acquisition at 0.05 UI after a lead-in of at most three cycles that must
       end within one fine code of the presets, with the offset from the bench's own conversion.
     - Not in the design yet; the loop bench with a three-cycle lead-in and ten cycles from 0.05 UI in acquisition is on the side branch ``lockrows`` (pending row ``loop_bench_held_loop``).
   * - DR-50
     - The run-time budget used 50 us a device and point against the measured 64.5, and a fault on
       the loop bench would take over two hours.
     - serious
     - The loop bench at 50 points a cycle with a recorded run at 200, faults on short benches only,
       and pytest beside the sign-off.
     - pytest runs beside the sign-off in ``make test``, and the only fault is aimed at the logic bench. The loop bench at 50 points a cycle is on the side branch ``lockrows``, where it took as many points a ns as at 100 (pending row ``loop_bench_held_loop``).
   * - DR-51
     - A sampler whose clock load depends on its data spreads the tap spacings by -11 to +12.5 %.
     - serious
     - A buffer from tap to sampler where the load depends on data, or a sampler whose load does not.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-52
     - The TSPC sampler's aperture is 2.2 taps for rising edges and it settles in hundreds of
       picoseconds near its tie.
     - serious
     - Regenerative samplers cleared after each sample, with their tie and settling measured at
       every corner, and m sized from the measured settling.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-53
     - The rule for m gave 9 at ff but 11 at ss with the first cut's sampler.
     - moderate
     - m is the largest over the corners of the smallest whole number with L < (m - 1) taps.
     - Not in the design yet. The rebuilt TDC on the side branch ``tdc`` follows the fix but does not yet read right (pending rows ``tdc_rebuild`` and ``tdc_error``).
   * - DR-54
     - Ten arbiters give nine steps, 1.8 buffered taps at ff, short of the span rule.
     - serious
     - Fifteen to seventeen arbiters an array, or one pair of lines carrying pulses for both arrays.
     - The sixteen-arbiter Vernier on the side branch ``tdc`` spans 142.9, 199.9 and 100.8 ps at tt, ss and ff on its own bench; it is not in the design yet (pending row ``tdc_rebuild``).
   * - DR-55
     - Package presets put the K_res window and T_fine's phase bins outside the design's TDC.
     - serious
     - The count measures the period in taps from CKV edges and sets T_fine from it.
     - Logic bench cases ``power_up_presets_tt``, ``_ss``, ``_ff``, ``power_up_far_presets_ss``.
   * - DR-56
     - At ss, -40 degC, 1.14 V the DCO does not start at coarse 0 to 96; the dco bench reads 2 to
       6.6 ns after its kick, while a decaying tank rings.
     - serious
     - None yet.
     - Pending row ``crossings``.
