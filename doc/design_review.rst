Design review
=============

This table keeps every finding of the reviews of the AMPEL plan and of the
changes that the first build made to it. Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that
covers it. A row whose part is not built yet says so, and the part stands
on ``signoff/pending``.

The reviews are: the first review of the plan (rows O, L and B, whose
cases are in the plan's review document), the second review of the plan
(rows C), the review of leakage as OpenSTA reads it (rows S), the review of
the first build's changes to the method (rows R), the review of the leakage
build's changes (rows D) and what the builds found by simulation (rows W). CI run 1 is
``bash .ci/run`` in a fresh clone of commit 27f9f81 on the 8-core
development machine; trial runs are single decks run outside make before it.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - O1
     - gpiov2 DM = 110 falling into 550 pF returned to VSSIO: the discharge bypasses the VSSIO source.
     - high
     - Every load is a capacitor to node 0 with a current probe in series.
     - ``ampel check hand``: the VSSD charge of a falling XRES_H_N edge between the least and greatest load
       against (C2 - C1) V, bound 5 %. gpiov2 is not built.
   * - O2
     - gpiov2 DM = 011 with PAD held high: a sum over supplies misses the 2.2 mW pull-down.
     - high
     - Static power sums V I over every held port, PAD included, split by pg pin.
     - ``ampel check hand``: the xres4v2 pull-up state against VDDIO^2 / R of the kit's poly resistor, bound
       15 %. ``test_held_pin_into_pad_goes_to_ground`` and ``test_held_pin_back_into_source_goes_to_power``.
       The pull-down state belongs to gpiov2, which is not built.
   * - O3
     - The leakage-subtraction fault adds 0.004 % on xres4v2's PAD edges and hides behind a processed cache.
     - high
     - The cache holds raw ngspice values only; ``ampel check raw`` recomputes the DISABLE_PULLUP_H edge that
       enables the pull-up.
     - Fault ``energy_keeps_leakage`` in ``signoff/sample.toml``;
       ``test_cache_reuses_raw_and_processing_reruns``.
   * - O4
     - Limits playback that checks only the named limit lets both limit faults pass.
     - high
     - Not built: the limits step and its playback stand on ``signoff/pending``.
     - none yet
   * - O5
     - The load index and the load energy differ from what OpenSTA adds.
     - medium
     - The load index is the net capacitance; the bench capacitor is the index less the driving pin's written
       capacitance (XRES_H_N has none); a rising output subtracts V C dV with V of its related_power_pin.
     - ``test_rising_output_hand_calculation``, ``test_falling_output_subtracts_no_load``.
   * - O6
     - OpenSTA has no ``report_lib``.
     - low
     - The round trip runs ``report_lib_cell`` on every cell of each kit file and of its copy, drops the line
       that names the file, and requires equal text; files with xres4v2 also compare ``report_checks`` of a
       one-pad netlist.
     - ``make roundtrip`` in CI over 627 files; ``test_xres4v2_round_trip``.
   * - L1, B2
     - The 1 % window leaves load charge outside the energy.
     - high
     - The load term uses the swing reached; the window rule is extended by row W1.
     - ``test_rising_output_hand_calculation``; CI run 1.
   * - L2
     - Relative bounds fail near zero, and refinement never ends.
     - high
     - Energy decks run at reltol 1e-4; the window rule has an absolute floor from the noise run (row R5).
       Sampled fitting is not built.
     - ``test_floor_just_inside``, ``test_floor_just_past``; ``ampel noise``.
   * - L3, B5
     - RMS from edge integrals where the windows overlap.
     - high
     - Not built: limits.
     - none yet
   * - L4
     - One max_capacitance cannot carry per-mode limits.
     - medium
     - Not built: limits. XRES_H_N carries the grid's largest net capacitance.
     - none yet
   * - L5
     - Three pads have no kit table.
     - medium
     - Not built: ``ampel compare kit``.
     - none yet
   * - B1
     - CI takes about 5 hours on 2 cores.
     - high
     - PAD slews end at 25 ns, decks hold 8 points, every CI row is measured.
     - The CI figures in the CI budget page.
   * - B3
     - ngspice processes outgrow memory.
     - high
     - Decks save only the vectors they read, destroy each point's plot, and the runner admits workers on the
       pad's measured peak memory.
     - CI run 1: peak resident memory per deck in ``build/cache/*/usage.json``, recorded in the pad file.
   * - B4
     - The whole library takes days.
     - medium
     - Not built: ``make lib`` over five pads and three corners.
     - none yet

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - C1
     - gpiov2 DM = 110 with its input buffer on: one OUT edge puts the receiver energy into the OUT to PAD,
       PAD to IN and PAD to IN_H tables, so OpenSTA adds it three times, and each table keeps the other
       outputs' load energy.
     - high
     - Not built (gpiov2). The rule for it is in the method page: subtract the load energy of every output
       that switches, write the receiver energy once per PAD edge in one table, and take it out of OUT to PAD
       when the input buffer is on.
     - ``ampel:case/receiver-energy`` on ``signoff/pending``
   * - C2
     - top_sio with VREG_EN: V C dV subtracts 297 pJ where OpenSTA adds C V^2 = 545 pJ for the regulated
       1.8 V swing.
     - high
     - Not built (top_sio). The rule is in the method page: rise_power = dynamic energy + V C (settled swing
       - dV) - C V^2.
     - ``ampel:case/regulated-load-energy`` on ``signoff/pending``
   * - C3
     - A limit calculation 1000 times too small passes a playback that checks only the first binding limit.
     - high
     - Not built (limits). The rule is in the method page: play back each limit at its own limiting load, and
       plant the factor in the direction that makes the current too small.
     - ``ampel:case/limit-playback-per-limit`` on ``signoff/pending``
   * - C4
     - Toggle rate as cycles where Liberty counts transitions: a 25 MHz signal reads as twice its limit.
     - medium
     - Not built (limits). The rule is in the method page: toggle rate is transitions per second, RMS uses half
       of it, and the periodic run's period is 2 / rate.
     - ``ampel:case/toggle-rate-transitions`` on ``signoff/pending``

Leakage as OpenSTA reads it
---------------------------

The first landed library put its leakage where OpenSTA does not read it, so
the static power rules of the plan were revised and reviewed again. S1 and S2
came from ``report_power`` runs on the landed library, S3 to S7 from the
review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - S1
     - ``cell_leakage_power`` was the mean of four states (572.9 uW, raised by the 2.29 mW pull-up state).
       OpenSTA charges it wherever no ``when`` covers the input space, once per power pg pin, so a one-pad
       netlist with the pull-up disabled reported 1.703 mW for a state that draws 2.70 nW.
     - high
     - Fixed: leakage classes whose ``when`` expressions cover every combination of the logic inputs once on
       each power pg pin, and ``cell_leakage_power`` as the base state's total.
     - ``ampel check sta-leakage`` in ``make checks``: every class within 1 % of ngspice, duty 0.5 and each
       input held within 1 %; ``test_partition_of_every_combination``, ``test_gap_charges_fallback_and_fails``.
   * - S2
     - A group under a ground pg pin is not read: with the fallback at 0, kit state 1 gave 1.803 nW against
       2.702 nW written, the held PAD's 0.899 nW under VSSIO being dropped.
     - high
     - Fixed: a held pin's share goes under its ``related_power_pin`` whatever its sign.
     - ``test_held_pin_into_pad_goes_to_power``, ``test_no_share_under_a_ground_pin``,
       ``test_ground_group_fails``.
   * - S3
     - gpiov2 in a resistive pull mode with PAD driven against the pull: PAD floats unless it is held, and
       the state reads a few nW instead of about 2.2 mW.
     - high
     - Not built (gpiov2). The plan holds PAD where it is driven only through its 5 kOhm pull.
     - ``ampel:pad/sky130_fd_io__top_gpiov2`` on ``signoff/pending``
   * - S4
     - OpenSTA reads an inout pin's ``internal_power`` a second time as its input power (30 uW for one 15 pJ
       group at 1e6 transitions/s).
     - medium
     - Not built (gpiov2). The library keeps Liberty's meaning, and the double reading will stand on the
       pending list with both figures.
     - ``ampel:pad/sky130_fd_io__top_gpiov2`` on ``signoff/pending``
   * - S5
     - A sample of one gpiov2 mode leaves 15/16 of the input space to the fallback (39.8 nW against 7.0 nW in
       a test cell), while a one-state check still passes; an overlapping cover gave -187.5 nW.
     - high
     - Fixed for xres4v2: the CI sample sweeps all 96 legal states, so every class is simulated, and the
       check compares duty 0.5 with the weighted sum. gpiov2's named classes are not built.
     - ``test_gap_charges_fallback_and_fails``, ``test_overlap_fails``, ``test_gap_and_overlap_are_found``
   * - S6
     - The kit's gpiov2 timing index already holds its PAD capacitance, its power index does not.
     - medium
     - Not built (gpiov2 and ``ampel compare kit``).
     - ``ampel:compare-kit`` on ``signoff/pending``
   * - S7
     - ``"A"`` at 100 nW with ``"!A"`` at 0 nW gave 550 nW: a group of zero or less is a hole. xres4v2 has
       a VCCHIB share of -0.26 nW with PAD low.
     - high
     - Fixed: a carried pin whose share is zero or negative is written with 1 fW, and its share less the
       token goes to the class's largest share, so the class total is kept.
     - ``test_negative_share_moves_to_largest``, ``test_share_at_or_below_zero_refused``,
       ``test_gap_with_zero_group_fails``

Review of the first build's changes
-----------------------------------

The reviewer read the specification and the plan, was given the eight
changes below, and worked cases with hand calculations and one RC run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - R1
     - Leaving the switching input's source out of the energy drops the current that a pull resistor draws
       through it: gpiov2 DM = 011 PAD rising loses 2.18 mW times the window, so the window never settles.
     - high
     - Fixed: the input source's power is integrated by ngspice and added, and 1/2 C V^2 of the input pin's
       written capacitance is taken out (added charge on a rising input, returned on a falling one).
     - ``test_rising_output_hand_calculation``, ``test_input_stored_energy_sign``; CI run 1.
   * - R2
     - ``!(ENABLE_H ^ ENABLE_VDDIO)`` also excludes ENABLE_H low with ENABLE_VDDIO high, which the kit allows
       for any time and ships leakage for on gpiov2.
     - high
     - Fixed: legal is ``ENABLE_VDDIO | !ENABLE_H``. The state that stalled runs with 1 POhm shunts on every
       node (row W4).
     - ``test_legal_enables``; CI run 1 sweeps 96 states.
   * - R3
     - The bench raised ENABLE_H before ENABLE_VDDIO, passing through the state that the kit limits to 35 ns.
     - low
     - Fixed: ENABLE_VDDIO comes first in the pad's order.
     - The pad file's ``order``.
   * - R4
     - The step-rule check with a 10 ps largest step needs 150,000 points per 1500 ns segment, past the
       20,000-point stop.
     - medium
     - The step-rule check is not built; its limit must come from its span and step when it is.
     - ``ampel:step-rule`` on ``signoff/pending``
   * - R5
     - The 0.5 % window test on values near zero (INP_SEL_H about 6.5 fJ) is decided by solver noise.
     - medium
     - Fixed: the bound is the larger of 0.5 % and an absolute floor from the noise run.
     - ``test_floor_just_inside``, ``test_floor_just_past``; ``ampel noise``.
   * - R6
     - The step test bounds one step, not what is still to come: a 20 ns tail leaves 9 % after a 0.44 % step.
     - low
     - Fixed: the window is also rejected unless the tail estimated as a geometric series from the next two
       steps is within the bound.
     - ``test_tail_slow_shrinking_moves_on``, ``test_tail_fast_shrinking_settles``,
       ``test_tail_zero_step_then_jump_moves_on``.
   * - R7
     - TIE_HI_ESD, TIE_LO_ESD and TIE_WEAK_HI_H left as no signal lose the kit's functions "1" and "0" and
       TIE_WEAK_HI_H's capacitance.
     - low
     - Fixed in part: TIE_HI_ESD and TIE_LO_ESD are outputs of the static sweep, whose levels give the
       functions "1" and "0" that are written. TIE_WEAK_HI_H's capacitance is not measured: charge over swing
       does not apply through its 5 kOhm pull-up.
     - ``ampel:capacitance/TIE_WEAK_HI_H`` on ``signoff/pending``

The reviewer found no fault in three changes: the static power of the entered state from the
static sweep, the slew derate, and abstol 0.1 nA on edge decks.

Review of the leakage build's changes
-------------------------------------

The reviewer read the specification and the plan, was given the eight
choices that the leakage build made (class rule, partition, shares, held pin
shares, ``cell_leakage_power``, the two leakage checks and the transient
retry), and worked cases on the written xres4v2 library, on small test
libraries in OpenSTA and on toy ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - D1
     - Two states of 1.00 and 1.04 nW form one class, written at 1.02 nW. The member nearest the mean is
       2 % from what OpenSTA reads, so ``check sta-leakage`` fails a library that follows the class rule.
     - medium
     - Kept: the 1 % comparison of one state per class is the bound for what a user sees, and such a
       failure is a real 2 % error, so the class must then be split. At tt every xres4v2 class passes, the
       largest distance being 0.17 %.
     - ``test_spread_class_fails_member_comparison``
   * - D2
     - State 1000110 (2.35 nW) moved into the 1.32 nW class passed both checks: the half-space runs are
       dominated by the pull-up class or dilute the error to 0.75 %, and ``check static`` simulates only the
       first and last member.
     - medium
     - Fixed: ``check sta-leakage`` reads every legal state through OpenSTA (96 runs) and compares each with
       its own simulation within 5 % or ``leakage_w``.
     - ``test_state_in_wrong_class_fails``, ``test_worst_state_named_in_both_orders``
   * - D3
     - The specification judges leakage by one absolute bound per class (``leakage_w``, 10.4 pW), while a
       5 % class writes 75 of the 96 states more than that from their own simulation, worst 64.9 pW (2.4 %)
       at 1011111, and each pull-up state by its share of the class spread.
     - medium
     - Kept: the 5 % class rule is the plan's. The worst state error is printed by ``check sta-leakage``
       and the miss stands on ``signoff/pending``.
     - ``ampel:leakage/state-error`` on ``signoff/pending``
   * - D4
     - A retry that also stops short was accepted: ngspice's ``avg``, ``integ`` and ``max`` cut ``to=`` at
       the end of the plot without an error.
     - medium
     - Fixed: every edge point prints its last time point, and a point that ends short of its stop fails.
       Retried points are listed in the results and on the terminal.
     - ``test_retry_that_stops_short_fails``, ``test_missing_last_time_fails``

The reviewer found no fault in the partition (every combination covered once on each power pin, and a
single class written as ``when : "1"`` read cleanly), the shares and the 1 fW token, the held pin shares and
``cell_leakage_power``.

Found by simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - W1
     - xres4v2 PAD to XRES_H_N: the plan's 1 % window ends about 160 ns after the edge, and a 50 % longer
       window moves the written energy by 10 % to 25 %, because the glitch filter's supply current decays
       over about 1 us (14 uW at 300 ns, 37 nW at 1 us).
     - high
     - The window grows by 1.5 from the plan's end until the written value settles (rows R5 and R6), within
       1500 ns segments.
     - Trial run of one deck before CI run 1; ``test_growth_just_inside``, ``test_growth_just_past``.
   * - W2
     - The plan's ramp rule divides the grid slew by ``slew_derate_from_library``; Liberty multiplies.
     - low
     - The ramp's 20-80 % time is the grid slew times the derate, and measured slews are divided by it.
       Every kit fd_io file has derate 1.0, so no figure moves.
     - ``test_ramp_follows_threshold_and_derate``
   * - W3
     - ngspice writes warnings to stderr, which landed inside printed value lines when both shared a file,
       and a valid point failed.
     - medium
     - The runner keeps stdout and stderr in separate files and parses stdout only.
     - CI run 1.
   * - W4
     - xres4v2 with ENABLE_H low and ENABLE_VDDIO high leaves an input-buffer node undriven; its 10 us static
       transient did not finish in 5 minutes.
     - medium
     - Every deck sets ``rshunt=1e15`` (about 5 pW at 3.3 V over the pad's nodes); the same state then ran in
       14 s.
     - Trial run before CI run 1.
   * - W5
     - The kit writes ``(PAD)`` as XRES_H_N's function although INP_SEL_H selects FILT_IN_H; signoff finds its
       FILT_IN_H arcs against that function.
     - medium
     - The function is found from the static sweep of every legal input combination and minimised.
     - ``test_multiplexer``; CI run 1's function of XRES_H_N.
   * - W6
     - The sample library's function of XRES_H_N names INP_SEL_H and FILT_IN_H, yet the library had only the
       PAD arc, and the pad file had no INP_SEL_H arc at all. signoff only notes a missing arc for Liberty
       models.
     - medium
     - INP_SEL_H to XRES_H_N is characterised with ``when`` PAD & !FILT_IN_H (negative unate) and !PAD &
       FILT_IN_H (positive unate) and written in the whole-pad library. The CI sample carries PAD and
       FILT_IN_H (row W8 gives the reason), and ``ampel check arcs`` fails on an implied arc that is neither
       written nor listed as ``ampel:arc/CELL/FROM-TO``.
     - ``test_missing_arc_not_listed_fails``, ``test_every_implied_arc_written_or_listed``; ``make checks``.
   * - W7
     - INP_SEL_H falling at 0.01 ns into 2.72714 pF: ngspice stopped with "Timestep too small" at 2.02001 us
       and the point had no falling-edge values. ``gmin=1e-11``, ``method=trap`` or a 1 ns largest step each
       finished it; the first two change every deck.
     - medium
     - A transient that stops short runs once more with a tenth of the largest step, and its raw values say
       so (one point of the CI sample).
     - ``test_short_transient_runs_again``, ``test_retry_that_stops_short_fails``; the CI sample.
   * - W8
     - signoff's own arcs run of INP_SEL_H falling in 10 ps into 0.165141 pF stopped with "Timestep too small"
       in four side states, on its second try too, and the error took the cell's whole arcs item with it.
       The same point ran alone, and at 0.1 ns or more in the same deck, without fault, and only
       ``method=trap`` finished it in place; signoff's own ``.option`` line sets gear after the project's
       ``[spice]`` options.
     - medium
     - The CI sample leaves the INP_SEL_H arcs out, and they stand on ``signoff/pending`` as a ``tool:`` row.
       The stand-in is ``ampel check side-states``, which simulates both INP_SEL_H arcs at 10 ps in each of
       their 12 legal side states with the project's benches and compares each delay with the whole-pad
       library within 5 % or 2 ps.
     - ``ampel check side-states`` in ``make checks``; side-state trial run: delays within 0.01 ns across
       five side states.

The general purpose pad
-----------------------

The build of ``sky130_fd_io__top_gpiov2`` was given to a fresh reviewer with the specification, the plan
and its second review round (rows G1 to G6); the other rows come from the runs and checks of that build.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - G1
     - OUT to PAD at 0.01 ns into 0.628 pF: the energy still moves by 1.1 % per window step at the seventh
       window end (47.7 ns), because VDDIO keeps delivering tens of uW for about 100 ns after the edge. The
       window rule failed on 35 of 49 rising and 15 of 49 falling points, and the arc was left out.
     - high
     - An arc may name more window ends (``windows``, 7 to 20); OUT to PAD takes 14, which reach the quiet
       tail of its 1000 ns segment.
     - Whole-pad run 2 of gpiov2; ``test_pad_file_errors`` and ``test_pad_file_limits_pass`` cases for ``windows``.
   * - G2
     - The receiver energy taken out of OUT to PAD against one transient with INP_DIS high: written 20.21 pJ
       against 24.11 pJ at 0.01 ns and 0.998 pF (6.63 pJ taken out where 2.73 pJ is the receiver's), and
       -3.01 pJ against 8.32 pJ at 550.6 pF, where the PAD slew of 44.7 ns lies past the receiver table's
       25 ns.
     - high
     - Not fixed. The first case comes from G3. In the second, PAD's own transition at 550 pF passes PAD's
       ``max_transition``, and the receiver table is read by extrapolation there, as OpenSTA would read it.
       ``ampel check receiver`` compares one point in CI, and its miss stands on ``signoff/pending`` with its
       figures.
     - ``ampel check receiver`` in ``make checks``.
   * - G3
     - At a PAD slew of 0.01 ns the PAD source delivers 1.93 pJ (rise) and 2.04 pJ (fall) beyond 1/2 C V^2:
       the loss of charging PAD's own capacitance through the pad's series resistance. IN's rise_power at
       (0.01, 0.01) was 2.11 pJ, and the receiver energy taken out of OUT to PAD at small loads is read
       between that slew and 4.17 ns.
     - medium
     - Not fixed. Leaving the switching input's source out of every edge was tried on the same raw values:
       it moved xres4v2's FILT_IN_H to XRES_H_N rise_power from +17.09 pJ to -1.75 pJ, because FILT_IN_H's
       source charges the glitch filter (18.8 pJ over the window) that its 0.0177 pF pin capacitance does not
       show, and OpenSTA would then count that energy nowhere. The input's energy less 1/2 C V^2 stays
       (row R1), and the receiver's error stands on ``signoff/pending`` with its figures.
     - ``ampel check receiver`` in ``make checks``.
   * - G4
     - Modes DM 011 then DM 110: the functions were taken from the first mode even when it failed its
       three_state checks, so PAD's function read "1" and both modes were left out.
     - medium
     - The functions come from the first mode that passes its three_state checks; every mode is judged
       against them, and no passing mode at all fails the run.
     - ``test_a_failing_mode_never_sets_the_functions`` (both orders), ``test_no_mode_passing_three_state_fails``
   * - G5
     - The CI sample's one member of each class was not one of the whole build's twelve (a draw of one
       differs from the first of a draw of twelve), so the library's note "11 of the 12 left out" was false.
     - low
     - The sample takes the first members of the whole pad's draw.
     - ``test_sample_states_are_whole_pad_states``
   * - G6
     - An arc on external loads whose output had no measured capacitance took 0 pF for it.
     - low
     - The run fails instead.
     - ``test_external_loads_need_the_pin_capacitance``
   * - G7
     - ``ampel check static`` paired simulated values with states in list order, but static decks group
       states by the pins they hold; on gpiov2 it stopped on a missing PAD current.
     - medium
     - Values are paired through each deck's own points.
     - ``tests/test_check_static.py``; ``make checks`` on gpiov2.
   * - G8
     - OpenSTA 3.1.0 evaluates an inout PAD with function OUT at OUT's level in leakage ``when`` expressions,
       whatever the duty on PAD's port: the pull_down state read 8.936 nW against 2.301 mW written.
     - medium
     - The library keeps the function. ``check sta-leakage`` and ``check hand`` also set PAD's level on the
       instance pin, which gives 2.301 mW, and the behaviour stands on ``signoff/pending`` as
       ``ampel:sta-leakage/inout-pad-level``.
     - ``make checks`` on gpiov2.
   * - G9
     - The plan's pin table puts OUT and OE_N in the VCCD domain; the netlist takes both into level shifters
       supplied by VCCHIB (VPWR_KA of ``gpiov2_opath``).
     - low
     - The pad file and the library put OUT and OE_N under VCCHIB, as the kit's Liberty does.
     - ``ampel pad sky130_fd_io__top_gpiov2``
   * - G10
     - With 2 us to settle, VDDIO still drifted 2.6 % in 100 ns in the base state, and the static sweep
       stopped on "not steady".
     - medium
     - gpiov2 settles 10 us, as xres4v2; every exploration state then met the 1 % rule.
     - Exploration run 1 (65 states).
   * - G11
     - States with ANALOG_EN high and the driver enabled drew up to 61 mW from VDDA and VCCD, and PAD read 0 V
       where the driver pulled it high, because the analog mux joins PAD.
     - medium
     - ``legal`` keeps ANALOG_EN low; the library does not model the analog mux.
     - Static run 1 of gpiov2 (before ``legal`` changed).
   * - G12
     - Yosys 0.69 stops with "Assert count_id(wire->name) == 0" on a library that writes ``pin (DM[2])``,
       ``pin (DM[1])`` and ``pin (DM[0])`` unquoted, and signoff's liberty item fails (CI run 7). OpenSTA read
       the same file without a message.
     - high
     - A pin name that is not an identifier is written quoted, ``pin ("DM[2]")``, which Yosys reads.
     - CI run 8's liberty item; ``yosys read_liberty -lib`` on the committed libraries.
   * - G13
     - signoff judges PAD with OE_N high by pulling it to each rail through a conductance set by ``step_ns``
       alone, so through PAD's 0.618 pF the time constant is 1.76 steps at any ``step_ns``; PAD reached
       1.012 V and 0.702 V and 4 of 8 steps failed (CI run 7). Its vectors take input pins only.
     - medium
     - A ``tool:`` row on ``signoff/pending``; the function sweep by mode stands in (PAD held with the driver
       off draws at most 1 uA, and PAD follows OUT where OE_N is low).
     - CI run 7's logic item.
   * - G14
     - The CI sample with one sampled member a leakage class took 40.7 CPU minutes of ngspice, and the whole CI
       run 61 min 36 s on two cores (CI run 7).
     - medium
     - The sampled members are cut from the sample (each class keeps its representative) and run in the
       whole-pad build.
     - CI run 8.
