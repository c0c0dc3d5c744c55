# Routed timing of bident_ctrl at one corner, with a 5 % derate

foreach name {TIMING_CORNER TIMING_LIBS TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_OUT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "$name is not set"
  }
}
set corner $::env(TIMING_CORNER)

# Design
suppress_message STA 1212
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sanity
# Every register must sit on ref_clk or fb_clk and check_setup must be clean,
# or the slack below would cover part of the design only.
set clocked [expr { [llength [all_registers -clock ref_clk]] + [llength [all_registers -clock fb_clk]] }]
set registers [llength [all_registers]]
if { $registers == 0 || $clocked != $registers } {
  error "$clocked of $registers registers are clocked by ref_clk or fb_clk"
}
with_output_to_variable setup_warnings { check_setup -verbose }
if { [string trim $setup_warnings] != "" } {
  puts $setup_warnings
  error "check_setup is not clean"
}

# Paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 1
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 1

# Figures
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach value [list $setup $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no timed path at $corner (worst slack $value)"
  }
}
set die [[ord::get_db_block] getDieArea]
set micron [[ord::get_db_block] getDbUnitsPerMicron]

set out [open $::env(TIMING_OUT) w]
puts $out [format "setup_slack_%s_ns = %.4f" $corner [expr { [sta::time_ui_sta $setup] * 1e9 }]]
puts $out [format "hold_slack_%s_ns = %.4f" $corner [expr { [sta::time_ui_sta $hold] * 1e9 }]]
puts $out "registers_$corner = $registers"
if { $corner == "slow" } {
  puts $out [format "die_width_um = %.3f" [expr { double([$die dx]) / $micron }]]
  puts $out [format "die_height_um = %.3f" [expr { double([$die dy]) / $micron }]]
}
close $out
