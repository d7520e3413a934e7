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
build's changes (rows D), the review of the settled-power amendment (rows M),
the review of the hold amendment (rows K) and what the builds found by
simulation (rows W). CI run 1 is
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
     - Replaced by row T4: classes now agree within the absolute bound alone.
     - Row T4.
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
     - Replaced by row T2: the switching input's source is no longer counted. That moved xres4v2's FILT_IN_H
       to XRES_H_N rise_power from +17.09 pJ to -1.75 pJ, because FILT_IN_H's source charges the glitch
       filter (18.85 pJ over the window) that its pin capacitance does not show, so OpenSTA counts that energy
       nowhere; it stands on ``signoff/pending`` as ``ampel:case/filt-in-h-filter-charge``.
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
     - Replaced by row H1: DM is a ``bus`` with its ``type``, as the kit writes it.
     - Row H1.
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

The revised power method
------------------------

A fresh reviewer read the specification, the plan and the landed gpiov2 and
xres4v2 libraries and worked their energies and leakage through OpenSTA 3.1.0
(rows T1 to T5); a second one worked the revised rules (rows U1 to U5). Their
cases are in the plan's review document. The fixes below were built and run;
"whole-pad run 3" is the gpiov2 build at tt with the grids that between
run 1 refined and "whole-pad run 4" the one with the grids that between run 2
refined, which is the library in ``lib/``; every figure below that both runs
give is the same in each. "Noise run 2" and "sensitivity run 1" are the
gpiov2 runs that set its classes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - T1
     - The power comparison left IN unconnected, so the receiver energy taken out of OUT to PAD was never
       charged back (-6.82 % with IN open, +20.0 % with IN connected and PAD's groups read twice).
     - high
     - ``check sta-power`` connects PAD, IN and IN_H and runs an output case and an input case against one
       ngspice transient each; OpenSTA's second reading of PAD's groups is printed by name and taken out.
       Output case -1.80 %, input case +0.96 %.
     - ``ampel check sta-power`` in ``make checks``; ``test_settings_set_pad_activity_on_the_instance_in_the_input_case``,
       ``test_netlist_connects_the_outputs``.
   * - T2
     - IN's table held the PAD source's loss in the pad's series resistance (1.93 pJ of 2.11 pJ at 0.01 ns),
       the board's energy.
     - high
     - The dynamic energy sums the supplies and held ports only; the switching input's source is never
       counted and no 1/2 C V^2 is added or taken out. In whole-pad run 6, IN's rise_power at (0.01 ns,
       0.01 pF) is 0.1344 pJ and its fall_power 4.781 pJ, each edge's own supply energy (rows W18, W21).
     - ``test_input_source_energy_never_counted``; ``ampel check raw``.
   * - T3
     - The load term was V C dV with the nominal C: at 550.618 pF a 0.21 % quadrature difference is 12.7 pJ
       against a written energy of a few pJ.
     - high
     - The load term is V times the bench capacitor's integrated charge plus the pin's C dV. At 550.618 pF
       the two load terms differ by 12.26 pJ, and OUT to PAD's rise_power there is 9.93 pJ (-3.01 pJ
       before). The point run again with a tenth of the largest step agrees within -1.00 % (rise) and
       -0.23 % (fall).
     - ``test_load_term_follows_measured_charge``, ``test_rising_output_hand_calculation``; the second
       simulation in every ``characterise`` of a PAD driver.
   * - T4
     - ``when : "!DISABLE_PULLUP_H"`` charged xres4v2's pull-up whatever PULLUP_H did, and classes merged
       states within 5 %: 75 of 96 states were written more than 10.4 pW from their simulation.
     - high
     - PULLUP_H is a logic input of the sweep (192 legal states), classes agree within the absolute bound
       alone (54 classes, the widest 10.3 pW), and the pull-up with PULLUP_H high is written at 2.650 nW
       against 2.291 mW with it low.
     - ``test_three_states_9_11_30_pw_apart``, ``test_pairs_by_the_absolute_bound``,
       ``tests/test_pullup_h.py``; ``ampel check static`` and ``check hand`` in ``make checks``.
   * - T5
     - Models whose rows said they missed stayed in the library.
     - high
     - The writer leaves out every item that a ``miss:`` row names by its key, and ``ampel check miss-rows``
       fails on a written library that still carries one. ``characterise`` stops on a loss that no row names.
     - ``tests/test_leftout.py``; ``ampel check miss-rows`` in ``make checks``.
   * - U1
     - OUT to PAD rising into 550.618 pF reaches a PAD slew of 44.6 ns, past IN's last 25 ns.
     - medium
     - The receiver tables are read with OpenSTA's own lookup, extrapolation included, and ``characterise``
       reports the share read past the last slew: at 14 points, the largest 31.2 pJ of 75.6 pJ taken out.
     - ``test_receiver_energy_at_an_off_grid_point``; whole-pad run 4.
   * - U2
     - Merging gpiov2 states within 10.4 pW has no end: one-pin changes move its leakage by up to 180 pW.
     - high
     - Exactness is claimed for DM = 110 with SLOW low only; states of other modes are don't-cares. gpiov2's
       own bound is 72.4 pW (noise run 2). Sensitivity run 1 split its nine classes on the driver's state,
       HLD_OVR, OUT, INP_DIS and ENABLE_INP_H into 50, and the 150 sampled members (3 a class) all lie within
       the bound; a member past it stops the run.
     - ``test_named_member_just_past_fails_the_build``, ``test_named_class_miss``; whole-pad run 4.
   * - U3
     - Leaving out one class opens a hole that OpenSTA charges at ``cell_leakage_power`` per power pg pin.
     - medium
     - Static power is left out for the whole cell (``ampel:leakage/CELL``), and dropping PAD to IN's or IN_H's
       power drops OUT to PAD's too.
     - ``test_leakage_goes_for_the_whole_cell``, ``test_receiver_power_goes_with_the_driver_power``.
   * - U4
     - The input case compared the board source's energy with OpenSTA's PAD switching power.
     - medium
     - The input case compares the supplies and held ports with OpenSTA's total less PAD's switching power,
       with PAD's activity set on the instance pin.
     - ``ampel check sta-power`` input case.
   * - U5
     - Two PAD slews (0.01 and 25 ns) in a cut grid miss between points by -13.4 %.
     - medium
     - The CI sample's PAD to IN grid keeps four slews (0.01, 2.09, 4.17 and 25 ns) and five loads, and OUT
       to PAD three slews and six loads; each load was added where ``ampel check between`` on the sample
       missed (*The general purpose pad*).
     - The CI sample and ``ampel check between`` on it in ``make checks`` (CI run 10).

Review of the revised build
---------------------------

A fresh reviewer read the specification, the plan and an amendment that
described this build's changes to it: PAD's capacitance to each supply taken
out per edge (A1), the written-out model section and the kit FET subcircuits
cut to their bins (A2), OpenSTA's resolution in the leakage comparison (A3),
``check static`` on the sweep's own decks (A4), PAD's activity in the power
comparison (A5), the between-points check (A6) and edge segments per corner
(A7). The reviewer found no fault in A2 and A4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - A5-1
     - Setting PAD's activity on the instance pin in the output case hid a wrong PAD function: with
       ``function : "OE_N"`` the check still gave the right total. IN read 0 only because the check set the
       default input density equal to OUT's rate.
     - high
     - The output case sets neither; OpenSTA's own propagation from OUT is tested, and PAD's pin is set only
       where the board drives it.
     - Fault ``pad_function_wrong`` in ``signoff/sample.toml``.
   * - A1-1
     - A sign error in PAD's supply share would move OUT to PAD's rise and fall by 4.2 pJ and pass every
       check, because check receiver applies the same share to both of its sides.
     - medium
     - ``check receiver`` reads PAD's share of VDDIO_Q back from that supply's charge in the driven edge
       with the input buffer off: +3.6 % (rise) and +6.2 % (fall), bound 10 %.
     - Fault ``share_sign_swapped`` in ``signoff/sample.toml``.
   * - A3-1
     - The runs at duty 0.5 took OpenSTA's resolution at the largest value summed (0.62 nW), far above its
       real error there (0.89 pW), so a wrong group over 1/32 of the space passed.
     - medium
     - The resolution is weighed by duty, as the average is.
     - ``test_duty_weighted_resolution``.
   * - A6-1
     - PAD to IN and IN_H moved their loads together, and IN's energy depends on IN_H's load by up to 13.6 %,
       which OpenSTA could never see.
     - medium
     - Each output takes its own loads with the other at its least, and IN_H's table holds what its load adds.
       The between-points check judges the edge's energy as OpenSTA charges it (IN's table at its least load
       plus IN_H's).
     - ``test_also_output_has_its_own_load_and_prefix``; ``ampel check between``.
   * - A1-2
     - A share measured with the receiver on is accepted: VDDIO_Q reads -0.084 pF against +0.065 pF.
     - low
     - A share whose rise and fall charges do not mirror each other within 5 % is refused. gpiov2 and
       gpio_ovtv2 measure shares for ``check receiver``; xres4v2's receiver cannot be turned off.
     - ``test_share_refused_with_the_receiver_on``.
   * - A7-1
     - Stretching xres4v2's segment 1.5 times at ss also stretched the largest internal step to 15 ns, which
       moved a FILT_IN_H energy by 1.33 % against a 1 ns step.
     - low
     - The largest step stays that of the pad file's segment. The step rule itself is not validated at any
       corner yet (``ampel:step-rule``), and the 10 ns step differed by 1.12 % at ss.
     - ``test_window_scale``; ``ampel:step-rule`` on ``signoff/pending`` with the figures.

Found by building the drop-in pins and the revised method
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - H1
     - A netlist written for the kit (gpiov2 with ``.DM(3'b110)``, AMUXBUS_A/B and PAD_A_* on nets, and xres4v2)
       did not link: Yosys 0.69 stopped at a port the library lacked, and OpenSTA gave 9 "port not found"
       warnings.
     - high
     - Every written cell has every port of the kit's blackbox module with its direction, a declared range is a
       ``bus`` with its ``type``, and ``ampel pad`` requires the pad file to account for every kit port.
     - ``tests/test_padded_netlist.py``, ``tests/test_bus.py``; ``make checks`` (padded netlist); signoff's
       liberty pins item against ``verilog/{cell}.v``.
   * - W9
     - xres4v2 at ss: three FILT_IN_H points falling into 0.0254654 pF left five window ends before the quiet
       tail of their 2000 ns segment, and their last step (+0.505 %) just missed the 0.5 % rule, so the arc
       was left out and ``characterise`` exited 0.
     - medium
     - A pad file can stretch the segment at a corner (``window_scale``, 1.5 at ss for xres4v2), and
       ``characterise`` now exits non-zero when it leaves out an item that no ``miss:`` row names.
     - ``tests/test_window_scale.py``, ``test_unlisted_miss_writes_nothing``.
   * - W10
     - Every gpiov2 deck spent about 48 s loading, 42 s of it copying each binned kit FET subcircuit (40 to 56
       model cards) for each of 1009 instances, and 10.5 s reading every section's includes of the kit's
       ``.lib``.
     - high
     - Decks write out the corner's model section, and the prepared netlist points each FET at a copy of its
       kit subcircuit cut to the cards that can bin it. gpiov2 loads in about 3 s and xres4v2 in 0.8 s, and
       every printed value of a static and an edge deck is bit-identical.
     - Load probe on both decks; ``test_bin_cut_keeps_the_cards_that_hold_a_size`` and the other bin-cut tests.
   * - W11
     - With the supply-only energy, check receiver gave +18.4 % (rise) and -9.0 % (fall) while rise plus fall
       agreed within 0.03 %: a board edge on PAD exchanges PAD's capacitance to VDDIO (0.121 pF), VDDIO_Q
       (0.065 pF) and VCCHIB (0.012 pF) with those supplies, and a driven edge draws it on the fall.
     - high
     - Superseded by row W18: each edge keeps its own supply energy, and check receiver takes PAD's exchange
       with the supplies (-sum V C dV, 2.098 pJ) out of its input-off run instead: +0.21 % and -0.07 %
       (whole-pad run 5).
     - ``test_second_output_in_the_same_transient``; ``ampel check receiver`` in ``make checks``.
   * - W12
     - Between the kit's grid points, OUT to PAD cell_fall missed by +9.1 % at 52.4 pF and rise_transition by
       -8.95 % at 9.0 pF, and PAD to IN cell_rise by +5.46 % at 2.09 ns (between run 1). With the external
       loads 8.404 and 51.82 pF added (whole-pad run 3), OUT to PAD still missed: fall_transition +8.01 % at
       33.8 pF and rise_transition -5.70 % at 6.0 pF (between run 2).
     - medium
     - PAD to IN gains the slew 2.09 ns. OUT to PAD takes the plan's three added loads where they split the
       missing intervals geometrically: 5.824 pF between 2.345 and 14.46 pF, 26.52 and 48.64 pF between 14.46
       and 89.19 pF (whole-pad run 4). Between run 3 passes all 18 tables: worst OUT to PAD +4.43 % (cell_rise
       at 1.98 pF), PAD to IN +2.82 %, PAD to IN_H +2.57 %.
     - ``ampel check between`` on the whole-pad library (between runs 2 and 3).
   * - W13
     - ``check hand`` took each poly resistor at its drawn width. Once the prepared netlist carried the
       metal links of ``sky130_fd_io__com_xres_weak_pu`` as the kit's ``res_generic_m1`` shorts, the pull-up
       read 4097 ohm and the pull-up state -13.8 % against V^2/R.
     - medium
     - The hand calculation takes the kit's own width loss off each poly resistor (4 sw_polycd - poly_dw,
       0.056 um at tt, read from the kit's models): 4405 ohm, -7.3 %.
     - ``test_pull_resistance_by_hand``, ``test_kit_poly_width_loss``; ``ampel check hand`` in ``make checks``.
   * - W14
     - signoff built each planted fault's copy with ``make sample``, which installed the patched package into
       the one site-packages for every copy at once: two copies raced ("No such file or directory" in pip),
       and the last patched package stayed installed after the run.
     - medium
     - The faults build with ``make sample INSTALLED=``, which runs each copy's own source and installs
       nothing.
     - signoff's faults check in CI.
   * - W15
     - In the whole-library configuration, signoff's run of INP_SEL_H falling in 10 ps into 0.165141 pF stops
       with "Timestep too small" at 13.24 ns in four side states, on its retry too, and fails xres4v2's whole
       arcs item.
     - medium
     - Not fixed. A one-cell configuration tried every subset of the project's own bench options as
       ``spice.options`` (``itl4=100``, ``itl1=500 itl4=100``, ``abstol=1e-10``, ``reltol=1e-4``, the edge
       set and the static set): the same four runs fail, or nine with ``reltol=1e-4``, because signoff's own
       later ``.option`` line sets ``reltol``, ``method`` and ``abstol`` again. The row stands keyed to that
       item.
     - INP_SEL_H probe (seven signoff runs, ``--only arcs``); ``ampel check side-states`` stands in.
   * - W16
     - With ``characterise`` stopping on an unlisted loss, the ``energy_keeps_leakage`` fault's build failed:
       the kept static power makes the DISABLE_PULLUP_H fall grow by about 50 % a window step, so the window
       rule left it out. signoff counts a failed build as no catch.
     - low
     - The fault names ``make sample`` as its command, which passes on a clean copy and prints "written
       energy did not settle" with the fault.
     - signoff's faults check in CI.
   * - W17
     - Static power read 10 us after entry sat 0.4 to 1.1 nW above the operating point, 7 to 55 times the
       bound.
     - high
     - The operating point at the entered levels, whose outputs must match the transient's.
     - ``ampel check settled`` in ``make checks``; ``test_static_deck_reads_the_operating_point_after_the_entry``.
   * - W18
     - PAD's supply exchange moved between edges: PAD to IN at 0.01 ns read 2.280 and 2.604 pJ against the
       supplies' 0.195 and 4.731 pJ.
     - high
     - Each edge writes its own supply energy.
     - ``ampel check receiver`` own-energy rows; ``test_share_exchange_by_hand``, ``test_own_energy_by_hand``.
   * - W19
     - EN_VDDIO_SIG_H's table had no ``when`` but held only with PAD and ENABLE_H high.
     - high
     - One entry and ``when`` per group of states whose energy agrees.
     - ``ampel check side-states`` on each xres4v2 input pin in ``make checks``.
   * - W20
     - OUT to PAD fall_transition missed +5.29 % at 4.369 pF: a bend, plus +0.89 % from the default trtol.
     - medium
     - 3.696 pF added; trtol 1, and 0.25 in reference runs.
     - ``ampel check between --at 0.01,4.369`` in ``make checks``; between run 4 (within 1.32 %).
   * - W21
     - PAD to IN rise_power at 0.01 ns read 0.196 pJ against a direct run's 0.146 pJ (CI run 14), and a 20 ps
       largest step gives about 0.13 pJ: the ramp's two corners left too few time points within it.
     - high
     - Each input ramp in 20 equal PWL segments.
     - ``ampel check between --pair PAD-IN`` in ``make checks``; ``test_input_ramp_takes_equal_segments``.
   * - W22
     - IN's least-load rise energy plus what IN_H's load adds falls through zero near 0.05 pF at 0.01 ns, so
       IN_H's rise_power cannot hold 5 % there (-23 % and -27 % at two points).
     - high
     - IN_H's tables left out by a miss row; what they took is given back to OUT to PAD's power.
     - ``ampel check between --pair PAD-IN``; ``test_left_out_receiver_gives_its_energy_back``.
   * - W23
     - xres4v2's INP_SEL_H falling at 0.01 ns stopped 4.9 ps into its 20-segment ramp at every try, so both
       INP_SEL_H arcs and tables were left out.
     - low
     - A retry with the ramp in 5 segments at trtol 7.
     - ``test_falling_edge_finishes_at_least_and_greatest_load``; between run 1 of INP_SEL_H.

Review of the settled-power amendment
-------------------------------------

A fresh reviewer read the specification, the plan and an amendment with
three changes: static power from the DC operating point at the levels that a
10 us transient entered (M1), each edge's own supply energy with PAD's
exchange with the supplies kept in it (M2), and trtol 1 in edge decks, trtol
0.1 in the between-points check's direct runs (0.25 since, row W20) and input
pin tables written under the ``when`` of the states where each holds (M3). The reviewer found no
fault in M2 or in the trtol settings. Rows M1-1 and M1-2 give the operating
point against a 1 ms hold of the same state, each hold settled within 1 pW
over its last tenth.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - M1-1
     - The operating point can settle in another internal state with the same outputs. gpio_ovtv2 with
       ENABLE_H low and PAD held high (``disabled_pad_high``): 1 ms hold 8.529 nW, operating point 8.723 nW
       (-195 pW, 2.7 times the bound); the PAD source gives 175 pA more at the operating point.
     - high
     - Not fixed. A transient of 1 ms costs too much in states where ngspice keeps a short step (an xres4v2
       disabled state stopped at 20,000 time points), so the operating point stays. The state is a named
       state of ``ampel check settled`` and stands on ``signoff/pending`` with its figure.
     - ``ampel check settled`` on the whole gpio_ovtv2 library.
   * - M1-2
     - xres4v2's operating point lies below a settled 1 ms hold by 90 to 114 pW in the pull-up states and
       above it by 19 to 21 pW with ENABLE_H low or EN_VDDIO_SIG_H high, the same at reltol 1e-3 and 1e-4;
       VDDIO_Q differs by a steady 6.4 to 7.1 pA.
     - medium
     - Not fixed, for the reason of M1-1. ``check settled`` holds ``pullup_on``, ``disabled`` and
       ``kit_lkg2`` as well as PAD low, and the states that miss stand on ``signoff/pending``.
     - ``ampel check settled`` on the whole xres4v2 library.
   * - M3-1
     - An input pin's tables need not cover every state, and the side-states check walked each entry's own
       states only: DISABLE_PULLUP_H's ``!PULLUP_H`` table left 48 of 96 legal states to no table, where
       OpenSTA charges nothing (0.055 and 0.459 pJ simulated with PULLUP_H high).
     - high
     - ``check side-states --related PIN`` walks every legal state of the other logic inputs and holds each
       to the one table that holds there, or to zero within the energy floor where none does.
     - ``test_input_entry_side_states_are_legal_at_both_levels``, ``test_written_table_by_when``;
       ``ampel check side-states`` on each xres4v2 input pin in ``make checks``.

Review of the hold amendment
----------------------------

A fresh reviewer read the specification, the plan and an amendment that lets
a pad take each state's static power from the last tenth of a hold instead
of its DC operating point, with gpio_ovtv2 held 1 ms. The reviewer ran about
3.5 CPU minutes of ngspice on decks rendered by the project's static bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason
     - test or run
   * - K1
     - ngspice keeps 7 significant digits in a ``meas`` result, so a hold's tail average of a milliampere
       source steps by 0.1 nA: gpio_ovtv2's pull_down_against_pad reads 2,387,455.129 nW against
       2,387,455.283 nW at the operating point (-154 pW), and xres4v2's pull-up state in ``check settled``
       137 pW from full precision.
     - high
     - Not fixed. Every claimed class is nanowatts, read to 1e-16 A; the pull classes claim no accuracy. The
       finding stands on ``signoff/pending`` (``ampel:static/meas-digits``) and on xres4v2's ``pullup_on``
       row.
     - The reviewer's run on gpio_ovtv2's pull state.
   * - K2
     - A move of the whole bound over the last tenth can leave a slow decay far from settled: one disabled
       state decays with about 1.3 ms, so some 12 times its last move is still to come.
     - medium
     - A hold is accepted when its last tenth moves by at most a tenth of the bound. All 194 states of
       whole-pad run 5 of gpio_ovtv2 moved by at most 5.03 pW.
     - ``test_hold_settled_within_a_tenth_of_the_bound``; whole-pad run 5 of gpio_ovtv2.
   * - K3
     - Nothing shows that the held state is a DC solution: a node held only by the 1 POhm shunts would move
       by about 2e-5 of its offset a tenth, so a hold could settle on a floating node's drift.
     - high
     - Not fixed. Argued from the circuit, not reproduced: the four candidate states that the reviewer ran
       read 9.2 to 10.7 nW at the operating point, near their holds. A seeded operating point
       from the hold's node voltages is the proposed check.
     - None yet.
   * - K4
     - For a pad whose static power is a 1 ms hold, ``check settled`` at 1 ms repeats the sweep's own deck.
     - medium
     - ``check settled`` holds such a pad ten times as long (10 ms for gpio_ovtv2).
     - ``test_hold_pad_is_held_ten_times_its_own``; ``check settled`` on the whole gpio_ovtv2 library.
   * - K5
     - One state whose hold has not settled stops the whole pad run, arcs and capacitance included.
     - low
     - Kept: every edge energy subtracts the entered state's static power, and no failed run gets a default.
     - ``test_hold_by_hand``.
