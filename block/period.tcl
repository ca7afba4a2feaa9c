# ============================================================================
# period.tcl   shortest clock period without a setup violation
# ============================================================================
# Reads the routed block at one corner and bisects the period of clk on a
# fixed number of steps. Run with OpenSTA:
#   PERIOD_LIBS=... PERIOD_NETLIST=... PERIOD_SPEF=... PERIOD_SDC=... \
#   sta -no_init -no_splash -exit block/period.tcl

foreach name {PERIOD_LIBS PERIOD_NETLIST PERIOD_SPEF PERIOD_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "period: $name is not set"
    exit 2
  }
}

# ---------------------------------------------------------------- design
foreach lib $::env(PERIOD_LIBS) {
  read_liberty $lib
}
read_verilog $::env(PERIOD_NETLIST)
link_design pipeline
read_sdc $::env(PERIOD_SDC)
read_spef $::env(PERIOD_SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- bisection
proc setup_slack {period} {
  create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports CLK]
  set_propagated_clock [all_clocks]
  # worst_slack_cmd answers in seconds
  return [expr {[sta::worst_slack_cmd max] * 1e9}]
}

set low  0.10
set high 20.0
if {[setup_slack $high] < 0} {
  puts "period: setup fails even at $high ns"
  exit 1
}
for {set step 0} {$step < 16} {incr step} {
  set middle [expr {($low + $high) / 2.0}]
  if {[setup_slack $middle] >= 0} {
    set high $middle
  } else {
    set low $middle
  }
}

set slack [setup_slack $high]
puts [format "period_ns %.4f" $high]
puts [format "setup_slack_ns %.6f" $slack]
puts [format "failing_period_ns %.4f" $low]
puts [format "failing_slack_ns %.6f" [setup_slack $low]]

# ---------------------------------------------------------------- limiting path
setup_slack $low
report_checks -path_delay max -sort_by_slack -group_path_count 1 -endpoint_path_count 1 \
  -format full_clock_expanded -fields {slew cap} -digits 3
