# Routed trim_sar checks

set results $::env(CHECK_RESULTS)
set part $::env(CHECK_PART)

# load one corner alone
if {$part ne "layout"} {
  read_liberty $::env(CHECK_LIB)
}
read_db $results/6_final.odb

if {$part eq "layout"} {
  # count antenna faults on the finished block
  check_antennas -report_file $::env(CHECK_REPORT)

  # count signal nets that have pins to join and no wire
  set unrouted 0
  set signal 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    incr signal
    if {[$net getWire] eq "NULL"} {
      puts "unrouted net: [$net getName]"
      incr unrouted
    }
  }
  puts "unrouted nets $unrouted of $signal"
  exit
}

# time the routed block
read_sdc $::env(CHECK_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

# Missing input delays are left out: EN and PGOOD are asynchronous and fully false.
puts "check_setup begin"
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks -no_output_delay
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# keep the worst paths for reading
report_checks -path_delay max -group_path_count 5 -digits 4 -format full_clock_expanded > $::env(CHECK_REPORT)
report_checks -path_delay min -group_path_count 5 -digits 4 -format full_clock_expanded >> $::env(CHECK_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(CHECK_REPORT)
