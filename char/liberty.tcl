source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] leakage.tcl]
source [file join [file dirname [info script]] power.tcl]

# Liberty in the kit's units (ns, pF, V, nW) and thresholds (50% delay,
# 20 to 80% slew, no derating), one file per corner.
namespace eval pipit::liberty {
    variable max_transition 1.5
}

# FIGURES
# A family's output: one 'name = value' a line, values in seconds and
# farads; lists are written as name_0, name_1 and so on.
proc pipit::liberty::read_figures {path} {
    if {![file isfile $path]} {
        error "no figures at $path"
    }
    if {[catch {::pipit::spice::read_figures [::pipit::spice::slurp $path]} figures]} {
        error "$path: $figures"
    }
    return $figures
}

proc pipit::liberty::list_figure {figures name} {
    set out {}
    for {set i 0} {[dict exists $figures ${name}_$i]} {incr i} {
        lappend out [dict get $figures ${name}_$i]
    }
    if {![llength $out]} {
        error "no figure ${name}_0"
    }
    return $out
}

# Figure lines of a family's dict; list values are spread over name_N.
proc pipit::liberty::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        if {[llength $value] > 1 || $name in {index_1 index_2 clock_slews data_slews slews}} {
            set i 0
            foreach item $value {
                lappend lines [::pipit::spice::figure ${name}_$i $item %.6e]
                incr i
            }
        } else {
            lappend lines [::pipit::spice::figure $name $value %.6e]
        }
    }
    return $lines
}

# LEF
proc pipit::liberty::area {lef} {
    if {![file isfile $lef]} {
        error "no LEF at $lef"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [::pipit::spice::slurp $lef] -> width height]} {
        error "$lef has no SIZE"
    }
    return [expr {$width * $height}]
}

# TEXT
proc pipit::liberty::numbers {values scale} {
    return [join [lmap value $values {format %.7f [expr {$value * $scale}]}] ", "]
}

proc pipit::liberty::table {indent type template index_1 index_2 rows scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$type (\"$template\") \{" \
        "$pad    index_1(\"[numbers $index_1 1e9]\");"]
    if {[llength $index_2]} {
        lappend lines "$pad    index_2(\"[numbers $index_2 [expr {[string match del* $template] || [string match power_outputs* $template] ? 1e12 : 1e9}]]\");"
    }
    set texts [lmap row $rows {string cat \" [numbers $row $scale] \"}]
    if {[llength $texts] == 1} {
        lappend lines "$pad    values([lindex $texts 0]);"
    } else {
        lappend lines "$pad    values([join $texts ", \\\n$pad        "]);"
    }
    lappend lines "$pad\}"
    return $lines
}

proc pipit::liberty::grid {figures prefix rows columns} {
    set out {}
    foreach i [::pipit::cells::range $rows] {
        set row {}
        foreach j [::pipit::cells::range $columns] {
            lappend row [::pipit::spice::need $figures ${prefix}_${i}_$j]
        }
        lappend out $row
    }
    return $out
}

proc pipit::liberty::header {name corner} {
    set corner_dict [::pipit::spice::corner $corner]
    set vdd [dict get $corner_dict vdd]
    set temp [dict get $corner_dict temp]
    set process [dict get {tt 1.0 ss 1.0 ff 1.0 sf 1.0 fs 1.0} [dict get $corner_dict process]]
    return [list \
        "library (\"$name\") \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    bus_naming_style : \"%s\[%d\]\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1.0, pf);" \
        "    default_max_transition : 1.5;" \
        "    default_fanout_load : 1.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_output_pin_cap : 0.0;" \
        "    default_leakage_power_density : 0.0;" \
        "    default_cell_leakage_power : 0.0;" \
        "    default_operating_conditions : \"$corner\";" \
        "    operating_conditions (\"$corner\") \{" \
        "        voltage : $vdd;" \
        "        process : $process;" \
        "        temperature : $temp;" \
        "        tree_type : balanced_tree;" \
        "    \}" \
        "    nom_process : $process;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    voltage_map (\"VGND\", 0.0);" \
        "    voltage_map (\"VNB\", 0.0);" \
        "    voltage_map (\"VPB\", $vdd);" \
        "    voltage_map (\"VPWR\", $vdd);" \
        "    input_threshold_pct_fall : 50.0;" \
        "    input_threshold_pct_rise : 50.0;" \
        "    output_threshold_pct_fall : 50.0;" \
        "    output_threshold_pct_rise : 50.0;" \
        "    slew_derate_from_library : 1.0;" \
        "    slew_lower_threshold_pct_fall : 20.0;" \
        "    slew_lower_threshold_pct_rise : 20.0;" \
        "    slew_upper_threshold_pct_fall : 80.0;" \
        "    slew_upper_threshold_pct_rise : 80.0;" \
        "    lu_table_template (\"del_1_7_7\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");" \
        "    \}" \
        "    lu_table_template (\"vio_3_3_1\") \{" \
        "        variable_1 : related_pin_transition;" \
        "        variable_2 : constrained_pin_transition;" \
        "        index_1 (\"1, 2, 3\");" \
        "        index_2 (\"1, 2, 3\");" \
        "    \}" \
        "    lu_table_template (\"constraint_3_0_1\") \{" \
        "        variable_1 : related_pin_transition;" \
        "        index_1 (\"1, 2, 3\");" \
        "    \}" \
        "    power_lut_template (\"power_inputs_3\") \{" \
        "        variable_1 : input_transition_time;" \
        "        index_1 (\"1, 2, 3\");" \
        "    \}" \
        "    power_lut_template (\"power_outputs_3_3\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"1, 2, 3\");" \
        "        index_2 (\"1, 2, 3\");" \
        "    \}"]
}

proc pipit::liberty::pg_pins {cell} {
    set pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power}
    set body [::pipit::cells::get $cell body]
    set lines {}
    foreach {name type} $pins {
        if {!$body && $name in {VNB VPB}} continue
        lappend lines "        pg_pin (\"$name\") \{" \
            "            pg_type : $type;" \
            "            voltage_name : \"$name\";"
        if {$type in {pwell nwell}} {
            lappend lines "            physical_connection : device_layer;"
        }
        if {$body && $name eq "VGND"} {
            lappend lines "            related_bias_pin : \"VNB\";"
        }
        if {$body && $name eq "VPWR"} {
            lappend lines "            related_bias_pin : \"VPB\";"
        }
        lappend lines "        \}"
    }
    return $lines
}

# CELL
# figures: the cell's families at this corner, merged. Energies are in pJ
# and leakage in nW; internal power holds no load term, which a power tool
# adds from the pin and wire capacitance.
proc pipit::liberty::cell {cell corner figures lef} {
    variable max_transition
    if {[::pipit::cells::get $cell edges] ne "rise" || [::pipit::cells::get $cell reset] ne "" || [::pipit::cells::get $cell set] ne ""} {
        error "$cell: the writer models rising-edge cells without reset or set only"
    }
    set vdd [dict get [::pipit::spice::corner $corner] vdd]
    lassign [::pipit::leakage::groups $cell $figures] leakage mean
    set energy [::pipit::power::energies $cell $vdd $figures $mean]
    set bits [::pipit::cells::get $cell bits]
    set lines [list "    cell (\"$cell\") \{" \
        "        area : [format %.4f [area $lef]];" \
        "        cell_leakage_power : [format %.7g [expr {$mean * 1e9}]];"]
    foreach {when power} $leakage {
        lappend lines "        leakage_power () \{" \
            "            when : \"$when\";" \
            "            value : [format %.7g [expr {$power * 1e9}]];" \
            "        \}"
    }
    foreach bit [::pipit::cells::range $bits] {
        set data [lindex [::pipit::cells::data $cell] $bit]
        lappend lines "        ff (\"IQ$bit\", \"IQN$bit\") \{" \
            "            clocked_on : \"CLK\";" \
            "            next_state : \"$data\";" \
            "        \}"
    }
    lappend lines {*}[pg_pins $cell]

    # clock
    set pulse_slews [list_figure $figures pulse_slews]
    set constraint_clock [list_figure $figures constraint_clock_slews]
    set constraint_data [list_figure $figures constraint_data_slews]
    lappend lines {*}[input_pin $cell CLK $figures 1]
    set slews [dict get $energy slews]
    set loads [dict get $energy loads]
    lappend lines "            internal_power () \{"
    foreach part {rise fall} {
        lappend lines {*}[table 16 ${part}_power power_inputs_3 $slews {} [list [dict get $energy clock $part]] 1e12]
    }
    lappend lines "            \}"
    lappend lines "            timing () \{" \
        "                related_pin : \"CLK\";" \
        "                timing_type : min_pulse_width;"
    set high [list [lmap slew $pulse_slews {::pipit::spice::need $figures pulse_high_[::pipit::char::label_time $slew]}]]
    set low [list [lmap slew $pulse_slews {::pipit::spice::need $figures pulse_low_[::pipit::char::label_time $slew]}]]
    lappend lines {*}[table 16 rise_constraint constraint_3_0_1 $pulse_slews {} $high 1e9] \
        {*}[table 16 fall_constraint constraint_3_0_1 $pulse_slews {} $low 1e9] \
        "            \}" "        \}"

    # data
    foreach bit [::pipit::cells::range $bits] {
        set data [lindex [::pipit::cells::data $cell] $bit]
        lappend lines {*}[input_pin $cell $data $figures 0]
        foreach level {0 1} when {!CLK CLK} {
            lappend lines "            internal_power () \{" \
                "                when : \"$when\";"
            foreach part {rise fall} {
                lappend lines {*}[table 16 ${part}_power power_inputs_3 $slews {} [list [dict get $energy data $bit $level $part]] 1e12]
            }
            lappend lines "            \}"
        }
        foreach kind {setup hold} {
            lappend lines "            timing () \{" \
                "                related_pin : \"CLK\";" \
                "                timing_type : ${kind}_rising;"
            foreach sense {rise fall} {
                set rows {}
                foreach clock_slew $constraint_clock {
                    set row {}
                    foreach data_slew $constraint_data {
                        lappend row [::pipit::spice::need $figures constraint_${kind}_${sense}_c[::pipit::char::label_time $clock_slew]_d[::pipit::char::label_time $data_slew]_b$bit]
                    }
                    lappend rows $row
                }
                lappend lines {*}[table 16 ${sense}_constraint vio_3_3_1 $constraint_clock $constraint_data $rows 1e9]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # outputs
    set index_1 [list_figure $figures delay_index_1]
    set index_2 [list_figure $figures delay_index_2]
    foreach bit [::pipit::cells::range $bits] {
        set output [lindex [::pipit::cells::outputs $cell] $bit]
        lappend lines "        pin (\"$output\") \{" \
            "            direction : output;" \
            "            function : \"IQ$bit\";" \
            "            max_capacitance : [format %.7f [expr {[lindex $index_2 end] * 1e12}]];" \
            "            max_transition : $max_transition;" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "            timing () \{" \
            "                related_pin : \"CLK\";" \
            "                timing_sense : non_unate;" \
            "                timing_type : rising_edge;"
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set rows [grid $figures delay_${output}_$kind [llength $index_1] [llength $index_2]]
            lappend lines {*}[table 16 $kind del_1_7_7 $index_1 $index_2 $rows 1e9]
        }
        lappend lines "            \}" \
            "            internal_power () \{" \
            "                related_pin : \"CLK\";"
        foreach part {rise fall} {
            lappend lines {*}[table 16 ${part}_power power_outputs_3_3 $slews $loads [dict get $energy outputs $bit $part] 1e12]
        }
        lappend lines "            \}" "        \}"
    }
    lappend lines "    \}"
    return $lines
}


proc pipit::liberty::input_pin {cell name figures clock} {
    variable max_transition
    set rise [::pipit::spice::need $figures capacitance_${name}_rise_capacitance]
    set fall [::pipit::spice::need $figures capacitance_${name}_fall_capacitance]
    set lines [list "        pin (\"$name\") \{" \
        "            direction : input;" \
        "            capacitance : [format %.7f [expr {($rise + $fall) / 2.0 * 1e12}]];" \
        "            rise_capacitance : [format %.7f [expr {$rise * 1e12}]];" \
        "            fall_capacitance : [format %.7f [expr {$fall * 1e12}]];" \
        "            max_transition : $max_transition;" \
        "            related_ground_pin : \"VGND\";" \
        "            related_power_pin : \"VPWR\";"]
    if {$clock} {
        lappend lines "            clock : true;"
    }
    return $lines
}

# LIBRARY
# cells: name to merged figures and LEF path.
proc pipit::liberty::library {name corner cells writer} {
    set lines [list "/* Written by $writer from ngspice runs on the netlists of signoff extract. */"]
    lappend lines {*}[header $name $corner]
    dict for {cell entry} $cells {
        lappend lines {*}[cell $cell $corner [dict get $entry figures] [dict get $entry lef]]
    }
    lappend lines "\}"
    return [join $lines \n]
}

# A cell's families at one corner, each file's names prefixed with its family.
# A family split into parts (parts: family to its part names) is read from
# FAMILY_PART.txt, each part's figures once; the counts add up.
proc pipit::liberty::merge {folder families {parts {}}} {
    set merged [dict create]
    foreach family $families {
        set files [list [file join $folder $family.txt]]
        if {[dict exists $parts $family]} {
            set files [lmap part [dict get $parts $family] {file join $folder ${family}_$part.txt}]
        }
        set figures [dict create]
        foreach path $files {
            dict for {name value} [read_figures $path] {
                if {$name in {transients sweeps wall_s} && [dict exists $figures $name]} {
                    dict set figures $name [expr {[dict get $figures $name] + $value}]
                } elseif {[dict exists $figures $name] && [dict get $figures $name] ne $value} {
                    error "$path: $name differs from the family's other parts"
                } else {
                    dict set figures $name $value
                }
            }
        }
        dict for {name value} $figures {
            dict set merged ${family}_$name $value
        }
    }
    return $merged
}
