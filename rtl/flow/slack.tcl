set corner $::env(SLACK_CORNER)

# OpenSTA's with_output_to_variable swallows errors, so output is captured here instead
proc captured { body } {
  sta::redirect_string_begin
  set code [catch { uplevel 1 $body } result options]
  set output [sta::redirect_string_end]
  if { $code } {
    return -options $options $result
  }
  return $output
}

# OpenSTA leaves the flops' set and clear arcs out by default, which would drop PD and BRDY to HOLD and
# VALID through SET_B from the timing
set ::sta_preset_clear_arcs_enabled 1
if { ![sta::preset_clr_arcs_enabled] } {
  error "$corner: the preset and clear arcs could not be enabled"
}

foreach lib $::env(SLACK_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# a name that matches nothing is only a warning in OpenSTA and would drop its constraint unseen
foreach {step file} [list read_spef $::env(RESULTS_DIR)/6_final.spef read_sdc $::env(SLACK_SDC)] {
  set messages [captured { $step $file }]
  if { [string trim $messages] ne "" } {
    error "$corner: $step $file\n$messages"
  }
}
set_propagated_clock [all_clocks]

# set again after the sdc, so that the figures carry the derate whatever the sdc holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# design checks
if { [llength [all_registers]] == 0 } {
  error "$corner: no registers to time"
}

# the tie cell's unused output has no net, so it is the one driver allowed without parasitics
set annotation [captured { report_parasitic_annotation -report_unannotated }]
if { ![regexp {Found \d+ unannotated drivers.*Found 0 partially unannotated drivers} $annotation] } {
  error "$corner: parasitics not fully annotated\n$annotation"
}
foreach line [lrange [split $annotation "\n"] 1 end] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin eq "" || [$pin net] ne "NULL" } {
    error "$corner: driver $name has no parasitics"
  }
}

# no_input_delay is left out, since PD and BRDY are bounded by path delays on purpose
set problems [captured {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}]
if { [string trim $problems] ne "" } {
  error "$corner: check_setup\n$problems"
}

# PD must reach VALID by a timed route that bypasses the flops
if { [llength [find_timing_paths -from [get_ports PD] -to [get_ports VALID] -path_delay max]] == 0 } {
  error "$corner: no timed path from PD to VALID outside the flops"
}

# slack
foreach {figure type} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$type]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "$corner: no $type path timed ($slack)"
  }
  report_checks -path_delay $type -format full_clock_expanded -digits 4
  puts "figure $corner $figure = [format %.4f $slack]"
}
