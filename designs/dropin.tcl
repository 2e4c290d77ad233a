# Drop-in timing checks

# Print one line for each path of a report_checks report: its endpoint, path type and the
# first line of the required half that is not a clock edge, latency or pessimism line, such
# as "library setup time" or "time borrowed from endpoint".
proc path_checks {design report} {
    set endpoint ""
    foreach line [split $report "\n"] {
        if {[regexp {^Endpoint: (\S+)} $line -> name]} {
            set endpoint $name
            set path_type ""
            set half arrival
            set check ""
        } elseif {$endpoint eq ""} {
            continue
        } elseif {[regexp {^Path Type: (\S+)} $line -> kind]} {
            set path_type $kind
        } elseif {[regexp {data arrival time$} $line] && $half eq "arrival"} {
            set half required
        } elseif {[regexp {data required time$} $line]} {
            set half summary
        } elseif {$half eq "required" && $check eq ""
                  && [regexp {^\s*-?[0-9.]+\s+-?[0-9.]+\s+([a-z].*\S)\s*$} $line -> description]
                  && ![string match "clock *" $description]} {
            set check $description
        } elseif {[regexp {slack \(} $line]} {
            if {$check eq "" || $path_type eq ""} {
                puts "dropin unparsed $design $endpoint"
            } else {
                puts "dropin check $design $endpoint $path_type $check"
            }
            set endpoint ""
        }
    }
}

# Print one line for each pin of a report_check_types -verbose report.
proc pin_checks {design report} {
    set pin ""
    foreach line [split $report "\n"] {
        if {[regexp {^Pin: (\S+)} $line -> name]} {
            set pin $name
        } elseif {[regexp {^Check: (\S+)} $line -> kind] && $pin ne ""} {
            puts "dropin check $design $pin $kind"
            set pin ""
        }
    }
}

# Print the worst max fanout of a design with its limit and verdict.
proc fanout_check {design report} {
    set pin ""
    foreach line [split $report "\n"] {
        if {[regexp {^Pin (\S+)} $line -> name]} {
            set pin $name
        } elseif {[regexp {^max fanout\s+(\S+)$} $line -> value]} {
            set limit $value
        } elseif {[regexp {^fanout\s+(\S+)$} $line -> value]} {
            set fanout $value
        } elseif {[regexp {^Slack\s+\S+ \((\S+)\)} $line -> verdict] && $pin ne ""} {
            puts "dropin fanout $design $pin limit $limit fanout $fanout $verdict"
            set pin ""
        }
    }
}

# read libraries
foreach library $::env(DROPIN_LIBERTY) {
    read_liberty $library
}

# check the clocked designs
# Read each netlist just before its link, because linking drops the netlists read before.
foreach {design netlist} [list map_latch_gate $::env(DROPIN_MAPPED) gated designs/gated.v] {
    read_verilog $netlist
    link_design $design
    create_clock -name clk -period 10 [get_ports clk]
    set_input_delay 1 -clock clk [all_inputs -no_clocks]
    set_output_delay 1 -clock clk [all_outputs]

    with_output_to_variable paths {
        report_checks -path_delay min_max -group_path_count 1000 -endpoint_path_count 10 -unique_paths_to_endpoint
    }
    puts $paths
    path_checks $design $paths

    with_output_to_variable pins {
        report_check_types -min_pulse_width -min_period -max_skew -verbose -max_count 1000
    }
    puts $pins
    pin_checks $design $pins
}

# check max fanout
foreach design {fanout_10 fanout_8} {
    read_verilog designs/fanout.v
    link_design $design
    with_output_to_variable fanout {
        report_check_types -max_fanout -verbose
    }
    puts $fanout
    fanout_check $design $fanout
}

puts "dropin: script done"
