"""Liberty attribute names"""

from __future__ import annotations

from difflib import get_close_matches

from ampel.liberty.tree import Group, unquote


def _names(text: str) -> frozenset[str]:
    return frozenset(text.split())


# scaling factors
K_FACTOR_KINDS = _names("""
    cell_rise cell_fall rise_transition fall_transition rise_propagation fall_propagation
    rise_delay_intercept fall_delay_intercept rise_pin_resistance fall_pin_resistance
    drive_rise drive_fall drive_current intrinsic_rise intrinsic_fall slope_rise slope_fall
    pin_cap wire_cap wire_res cell_leakage_power internal_power min_period
    min_pulse_width_high min_pulse_width_low hold_rise hold_fall setup_rise setup_fall
    recovery_rise recovery_fall removal_rise removal_fall nochange_rise nochange_fall
    skew_rise skew_fall
""")
K_FACTORS = frozenset(f"k_{pvt}_{kind}" for pvt in ("process", "temp", "volt") for kind in K_FACTOR_KINDS)

# library group
LIBRARY = _names("""
    bus_naming_style comment current_unit date delay_model distance_unit
    em_temp_degradation_factor fpga_technology in_place_swap_mode
    input_threshold_pct_fall input_threshold_pct_rise is_soi leakage_power_unit
    nom_calc_mode nom_process nom_temperature nom_voltage
    output_threshold_pct_fall output_threshold_pct_rise piece_type power_model
    preferred_input_pad_voltage preferred_output_pad_slew_rate_control preferred_output_pad_voltage
    pulling_resistance_unit revision simulation slew_derate_from_library
    slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
    slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    soft_error_rate_confidence time_unit voltage_unit ocv_arc_depth
    default_cell_failure_rate default_cell_leakage_power default_connection_class
    default_edge_rate_breakpoint_f0 default_edge_rate_breakpoint_f1
    default_edge_rate_breakpoint_r0 default_edge_rate_breakpoint_r1
    default_fall_delay_intercept default_fall_pin_resistance default_fanout_load
    default_inout_pin_cap default_inout_pin_fall_res default_inout_pin_rise_res
    default_input_pin_cap default_intrinsic_fall default_intrinsic_rise
    default_leakage_power_density default_max_capacitance default_max_fanout
    default_max_transition default_max_utilization default_min_porosity
    default_ocv_derate_group default_operating_conditions default_output_pin_cap
    default_output_pin_fall_res default_output_pin_rise_res default_rise_delay_intercept
    default_rise_pin_resistance default_slope_fall default_slope_rise
    default_threshold_voltage_group default_value_selection_method
    default_value_selection_method_fall default_value_selection_method_rise
    default_wire_load default_wire_load_area default_wire_load_capacitance
    default_wire_load_mode default_wire_load_resistance default_wire_load_selection
""") | K_FACTORS

# cell group
CELL = _names("""
    always_on antenna_diode_type area auxiliary_pad_cell base_name bus_naming_style
    cell_footprint cell_leakage_power clock_gating_integrated_cell contention_condition
    dont_fault dont_touch dont_use driver_type edif_name em_temp_degradation_factor
    fpga_cell_type fpga_isd geometry_print handle_negative_constraint interface_timing
    io_type is_clock_cell is_clock_gating_cell is_clock_isolation_cell is_decap_cell
    is_filler_cell is_isolation_cell is_level_shifter is_macro_cell is_memory is_memory_cell
    is_pad is_soi is_tap_cell level_shifter_type map_only ocv_arc_depth ocv_derate_group
    pad_cell pad_type power_cell_type power_gating_cell preferred retention_cell
    scaling_factors sensitization_master single_bit_degenerate slew_type switch_cell_type
    threshold_voltage_group timing_model_type use_for_size_only user_function_class vhdl_name
""")

# pin, bus and bundle groups
PIN = _names("""
    alive_during_partial_power_down alive_during_power_up always_on
    antenna_diode_related_ground_pins antenna_diode_related_power_pins bit_width capacitance
    clock clock_gate_clock_pin clock_gate_enable_pin clock_gate_obs_pin clock_gate_out_pin
    clock_gate_test_pin clock_isolation_cell_clock_pin complementary_pin connection_class
    direction dont_fault drive_current driver_type driver_waveform driver_waveform_fall
    driver_waveform_rise edge_rate_sensitivity_f0 edge_rate_sensitivity_f1
    edge_rate_sensitivity_r0 edge_rate_sensitivity_r1 fall_capacitance
    fall_current_slope_after_threshold fall_current_slope_before_threshold
    fall_time_after_threshold fall_time_before_threshold fanout_load fault_model function
    has_builtin_pad hysteresis input_map input_signal_level input_signal_level_high
    input_signal_level_low input_threshold_pct_fall input_threshold_pct_rise input_voltage
    internal_node inverted_output is_analog is_isolated is_pad is_pll_feedback_pin
    is_pll_output_pin is_pll_reference_pin is_unbuffered is_unconnected
    isolation_cell_data_pin isolation_cell_enable_pin isolation_enable_condition
    level_shifter_data_pin level_shifter_enable_pin map_to_logic max_capacitance max_fanout
    max_input_noise_width max_transition min_capacitance min_fanout min_input_noise_width
    min_period min_pulse_width_high min_pulse_width_low min_transition multicell_pad_pin
    nextstate_type output_signal_level output_signal_level_high output_signal_level_low
    output_threshold_pct_fall output_threshold_pct_rise output_voltage pg_function
    pin_func_type power_down_function prefer_tied primary_output pulling_current
    pulling_resistance pulse_clock related_bias_pin related_ground_pin related_power_pin
    rise_capacitance rise_current_slope_after_threshold rise_current_slope_before_threshold
    rise_time_after_threshold rise_time_before_threshold signal_type slew_control
    slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
    slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise state_function
    std_cell_main_rail switch_function switch_pin test_output_only three_state x_function
""")

PG_PIN = _names("""
    alive_during_partial_power_down alive_during_power_up direction is_pad permit_power_down
    pg_function pg_type physical_connection related_bias_pin std_cell_main_rail
    switch_function user_pg_type voltage_name
""")

# arcs and power
TIMING = _names("""
    clock_gating_flag default_timing edge_rate_sensitivity_f0 edge_rate_sensitivity_f1
    edge_rate_sensitivity_r0 edge_rate_sensitivity_r1 fall_resistance fpga_arc_condition
    fpga_domain_style interdependence_id intrinsic_fall intrinsic_rise ocv_arc_depth
    related_bus_equivalent related_bus_pins related_output_pin related_pin rise_resistance
    sdf_cond sdf_cond_end sdf_cond_start sdf_edges sensitization_master slope_fall slope_rise
    steady_state_resistance_above_high steady_state_resistance_below_low
    steady_state_resistance_high steady_state_resistance_high_max
    steady_state_resistance_high_min steady_state_resistance_low
    steady_state_resistance_low_max steady_state_resistance_low_min tied_off timing_sense
    timing_type when when_end when_start
""")

INTERNAL_POWER = _names("""
    equal_or_opposite_output falling_together_group power_level related_pg_pin related_pin
    rising_together_group switching_interval switching_together_group when
""")

LEAKAGE_POWER = _names("power_level related_pg_pin value when")

# Tables hold their numbers in complex attributes; only these few kinds carry a simple one.
TABLES = _names("""
    cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint
    rise_propagation fall_propagation retaining_rise retaining_fall retain_rise_slew
    retain_fall_slew rise_power fall_power power dc_current output_voltage_rise
    output_voltage_fall propagated_noise_high propagated_noise_low noise_immunity_high
    noise_immunity_low steady_state_current_high steady_state_current_low
    steady_state_current_tristate output_current_rise output_current_fall pg_current
""")
TABLE_ATTRIBUTES = {
    "vector": _names("reference_time"),
    "compact_ccs_rise": _names("base_curves_group"),
    "compact_ccs_fall": _names("base_curves_group"),
    "ocv_derate_factors": _names("derate_type path_type rf_type"),
    **{f"receiver_capacitance{number}_{edge}": _names("segment")
       for number in ("", "1", "2") for edge in ("rise", "fall")},
    **{f"ocv_{measure}_{table}": _names("sigma_type")
       for measure in ("sigma", "std_dev", "mean_shift", "skewness")
       for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                     "rise_constraint", "fall_constraint", "retaining_rise", "retaining_fall",
                     "retain_rise_slew", "retain_fall_slew")},
}

# The kit's files use variable_4 with index_4 in their lu_table_template groups.
TEMPLATES = _names("""
    lu_table_template power_lut_template output_current_template ocv_table_template
    maxcap_lut_template maxtrans_lut_template noise_lut_template propagation_lut_template
    poly_template compact_lut_template pg_current_template iv_lut_template
""")
TEMPLATE_ATTRIBUTES = _names("variable_1 variable_2 variable_3 variable_4")

# other library and cell groups
OTHERS = {
    "operating_conditions": _names("""calc_mode parameter1 parameter2 parameter3 parameter4 parameter5
                                      process process_label temperature tree_type voltage"""),
    "type": _names("base_type bit_from bit_to bit_width data_type downto"),
    "input_voltage": _names("vih vil vimax vimin"),
    "output_voltage": _names("voh vol vomax vomin"),
    "ccsn_first_stage": _names("""is_inverting is_needed is_pass_gate miller_cap_fall miller_cap_rise
                                  related_ccb_node stage_type when"""),
    "ccsn_last_stage": _names("""is_inverting is_needed is_pass_gate miller_cap_fall miller_cap_rise
                                 related_ccb_node stage_type when"""),
    "wire_load": _names("area capacitance resistance slope"),
    "ff": _names("clear clear_preset_var1 clear_preset_var2 clocked_on clocked_on_also next_state "
                 "power_down_function preset"),
    "ff_bank": _names("clear clear_preset_var1 clear_preset_var2 clocked_on clocked_on_also next_state "
                      "power_down_function preset"),
    "latch": _names("clear clear_preset_var1 clear_preset_var2 data_in enable enable_also "
                    "power_down_function preset"),
    "latch_bank": _names("clear clear_preset_var1 clear_preset_var2 data_in enable enable_also "
                         "power_down_function preset"),
    "statetable": _names("table"),
    "generated_clock": _names("clock_pin divided_by duty_cycle invert master_pin multiplied_by"),
    "mode_value": _names("sdf_cond when"),
    "normalized_driver_waveform": _names("driver_waveform_name"),
    "scaling_factors": K_FACTORS,
    "power_supply": _names("default_power_rail"),
}

# The kit's files carry resistance_unit, which OpenSTA's reader does not read.
KIT_LIBRARY = _names("resistance_unit")

ATTRIBUTES: dict[str, frozenset[str]] = {
    "library": LIBRARY | KIT_LIBRARY,
    "cell": CELL,
    "pin": PIN,
    "bus": PIN | _names("bus_type"),
    "bundle": PIN,
    "pg_pin": PG_PIN,
    "timing": TIMING,
    "internal_power": INTERNAL_POWER,
    "leakage_power": LEAKAGE_POWER,
    **{kind: frozenset() for kind in TABLES},
    **TABLE_ATTRIBUTES,
    **{kind: TEMPLATE_ATTRIBUTES for kind in TEMPLATES},
    **OTHERS,
}


def known_attributes(kind: str, library: Group | None = None) -> frozenset[str] | None:
    """Simple attributes Liberty defines for a group kind, with the library's own defines.

    None for a group kind the table does not hold.
    """
    names = ATTRIBUTES.get(kind)
    if names is None or library is None:
        return names
    defined = {unquote(statement.values[0]) for statement in library.complexes("define")
               if len(statement.values) >= 2 and unquote(statement.values[1]) == kind}
    return names | defined


def nearest(name: str, known) -> list[str]:
    return get_close_matches(name, sorted(known), n=3, cutoff=0.6)
