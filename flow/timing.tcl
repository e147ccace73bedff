read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# SLACKS
# Printed in seconds, as OpenSTA keeps them; a check with no path prints nothing, which the caller refuses.
foreach {check delay} {setup max hold min} {
  set least ""
  foreach path_end [find_timing_paths -path_delay $delay -group_path_count 1] {
    set slack [$path_end slack]
    if {$least eq "" || $slack < $least} {
      set least $slack
    }
  }
  if {$least ne ""} {
    puts "${check}_slack_s $least"
  }
}
