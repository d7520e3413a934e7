"""Liberty attribute names"""

from __future__ import annotations

import re
from difflib import get_close_matches

from ampel.liberty.tree import Group, unquote
from ampel.logic import TOKEN, evaluate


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


# value types
NUMBER = "a number"
NON_NEGATIVE = "a non-negative number"
PERCENT = "a percentage from 0 to 100"
FRACTION = "a number from 0 to 1"
WHOLE = "a whole number"
BOOLEAN = "true or false"
TEXT = "a string"
EXPRESSION = "a Boolean expression of pin names"

NUMBER_TEXT = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
WORD = re.compile(r"^[A-Za-z0-9_.\-+\[\]$/]+$")

TYPES: dict[str, object] = {
    **dict.fromkeys(_names("""
        area capacitance rise_capacitance fall_capacitance max_capacitance min_capacitance
        max_transition min_transition max_fanout min_fanout fanout_load pin_cap wire_cap wire_res
        default_max_capacitance default_max_transition default_max_fanout default_fanout_load
        default_input_pin_cap default_output_pin_cap default_inout_pin_cap default_max_utilization
        default_wire_load_area default_wire_load_capacitance default_wire_load_resistance
        min_period min_pulse_width_high min_pulse_width_low max_input_noise_width min_input_noise_width
        pulling_resistance default_output_pin_fall_res default_output_pin_rise_res
        default_inout_pin_fall_res default_inout_pin_rise_res
    """), NON_NEGATIVE),
    **dict.fromkeys(_names("""
        cell_leakage_power default_cell_leakage_power value nom_process nom_temperature nom_voltage
        process temperature voltage drive_current pulling_current
        default_intrinsic_fall default_intrinsic_rise default_slope_fall default_slope_rise
        default_rise_delay_intercept default_fall_delay_intercept default_rise_pin_resistance
        default_fall_pin_resistance intrinsic_rise intrinsic_fall slope_rise slope_fall
        rise_resistance fall_resistance em_temp_degradation_factor
    """) | K_FACTORS, NUMBER),
    **dict.fromkeys(_names("""
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    """), PERCENT),
    "slew_derate_from_library": FRACTION,
    **dict.fromkeys(_names("bit_width bit_from bit_to ocv_arc_depth"), WHOLE),
    **dict.fromkeys(_names("""
        always_on clock dont_fault dont_touch dont_use downto has_builtin_pad hysteresis interface_timing
        inverted_output is_analog is_clock_cell is_clock_gating_cell is_decap_cell is_filler_cell
        is_isolation_cell is_isolated is_level_shifter is_macro_cell is_memory_cell is_pad is_pll_feedback_pin
        is_pll_output_pin is_pll_reference_pin is_soi is_tap_cell is_unbuffered is_unconnected map_only
        pad_cell power_gating_cell primary_output test_output_only use_for_size_only
        clock_gate_clock_pin clock_gate_enable_pin clock_gate_obs_pin clock_gate_out_pin clock_gate_test_pin
        level_shifter_data_pin level_shifter_enable_pin isolation_cell_data_pin isolation_cell_enable_pin
        alive_during_power_up alive_during_partial_power_down permit_power_down
    """), BOOLEAN),
    **dict.fromkeys(_names("function three_state x_function when when_start when_end state_function"),
                    EXPRESSION),
    **dict.fromkeys(_names("""
        comment date revision related_pin related_power_pin related_ground_pin related_pg_pin related_bias_pin
        voltage_name bus_type bus_naming_style time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit default_operating_conditions sdf_cond variable_1 variable_2 variable_3
        variable_4 input_voltage output_voltage
    """), TEXT),
    "direction": frozenset({"input", "output", "inout", "internal"}),
    "timing_sense": frozenset({"positive_unate", "negative_unate", "non_unate"}),
    "timing_type": frozenset("""
        combinational combinational_rise combinational_fall three_state_enable three_state_disable
        three_state_enable_rise three_state_enable_fall three_state_disable_rise three_state_disable_fall
        rising_edge falling_edge preset clear hold_rising hold_falling setup_rising setup_falling
        recovery_rising recovery_falling skew_rising skew_falling removal_rising removal_falling
        min_pulse_width minimum_period max_clock_tree_path min_clock_tree_path non_seq_setup_rising
        non_seq_setup_falling non_seq_hold_rising non_seq_hold_falling nochange_high_high nochange_high_low
        nochange_low_high nochange_low_low
    """.split()),
    "pg_type": frozenset("""
        primary_power primary_ground backup_power backup_ground internal_power internal_ground pwell nwell
        deeppwell deepnwell
    """.split()),
    "delay_model": frozenset({"table_lookup", "generic_cmos", "piecewise_cmos", "dcm", "polynomial"}),
    "tree_type": frozenset({"best_case_tree", "balanced_tree", "worst_case_tree"}),
    "base_type": frozenset({"array"}),
    "data_type": frozenset({"bit"}),
}


def value_type(name: str):
    """The type Liberty gives an attribute's value, or None where the table holds none."""
    return TYPES.get(name)


def type_fault(name: str, value: str) -> str | None:
    """Why the value does not fit the attribute's type, or None when it fits or the type is not held."""
    kind = TYPES.get(name)
    text = value.strip()
    quoted_text = len(text) >= 2 and text[0] == text[-1] == '"'
    plain = unquote(text).strip()
    if kind is None:
        return None
    if isinstance(kind, frozenset):
        if plain in kind:
            return None
        return f"one of {', '.join(sorted(kind))}" if len(kind) <= 12 else "a Liberty timing type"
    if kind == TEXT:
        return None if quoted_text and '"' not in text[1:-1] or WORD.match(text) else f"{TEXT} (quote it)"
    if kind == EXPRESSION:
        if not quoted_text:
            return f"{kind} in quotes"
        try:
            evaluate(plain, {token: 0 for token, _ in TOKEN.findall(plain) if token})
        except ValueError:
            return kind
        return None
    if kind == BOOLEAN:
        # The kit writes always_on : FALSE, which OpenSTA reads.
        return None if plain.lower() in ("true", "false") else kind
    if not NUMBER_TEXT.match(plain):
        return kind
    number = float(plain)
    if kind == WHOLE and not re.fullmatch(r"[+-]?\d+", plain):
        return kind
    if kind in (NON_NEGATIVE, PERCENT, FRACTION) and number < 0:
        return kind
    if kind == PERCENT and number > 100 or kind == FRACTION and number > 1:
        return kind
    return None
