suppress_msg 1212
set out $::env(STA_DIR)
set platform $::env(FLOW_HOME)/platforms/asap7
read_lef $platform/lef/asap7_tech_1x_201209.lef
read_lef $platform/lef/asap7sc7p5t_28_R_1x_220121a.lef
foreach lib [lsort [glob $out/lib/*.lib]] { read_liberty $lib }
read_verilog $out/azorq_logic.v
link_design azorq_logic
read_sdc $::env(STA_SDC)
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the sign's register, the one register that the port up feeds
set up_pins [get_pins -of_objects [get_nets up] -filter "direction == input"]
if {[llength $up_pins] != 1} { error "the port up does not feed exactly one pin" }
set up_reg [get_cells -of_objects $up_pins]
if {![string match "DFF*" [get_property [get_property $up_reg liberty_cell] name]]} { error "the port up does not feed a register" }

proc worst_path {args} {
  set paths [find_timing_paths {*}$args -path_delay max -group_path_count 1 -sort_by_slack]
  if {[llength $paths] == 0} { error "no timed path for $args" }
  return [lindex $paths 0]
}

proc slack_ns {path} {
  return [expr {[get_property $path slack] / 1000.0}]
}

# a register mapped without its clock inverter would launch the sign on the rising edge
proc sign_path {reg} {
  set path [worst_path -from $reg]
  set launch [get_property [lindex [get_property $path points] 0] arrival]
  if {$launch < 2000.0} { error "the sign's register does not launch on REFCK's falling edge" }
  return $path
}

proc figures {prefix reg} {
  puts [format "%ssign_slack_ns = %.3f" $prefix [slack_ns [sign_path $reg]]]
  puts [format "%shalf_cycle_slack_ns = %.3f" $prefix [slack_ns [worst_path -fall_from [get_clocks refck]]]]
  puts [format "%sfull_cycle_slack_ns = %.3f" $prefix \
          [slack_ns [worst_path -rise_from [get_clocks refck] -to [get_clocks refck]]]]
  puts [format "%sdiv4_slack_ns = %.3f" $prefix [slack_ns [worst_path -from [get_clocks div4] -to [get_clocks div4]]]]
  puts [format "%sworst_slack_ns = %.3f" $prefix [slack_ns [worst_path]]]
}

# as synthesised, every gate at the size that map chose
figures synth_ $up_reg

# sized for slew and capacitance as the flow's floorplan step does, with no placement and no wires
repair_design
figures "" $up_reg

puts "paths from the sign, launched on REFCK's falling edge"
report_checks -from $up_reg -path_delay max -format full_clock_expanded -digits 1
puts "every path launched on REFCK's falling edge"
report_checks -fall_from [get_clocks refck] -path_delay max -digits 1
puts "paths launched on REFCK's rising edge"
report_checks -rise_from [get_clocks refck] -path_delay max -group_path_count 3 -digits 1
puts "counted clock"
report_checks -from [get_clocks div4] -to [get_clocks div4] -path_delay max -digits 1
report_tns -digits 1
