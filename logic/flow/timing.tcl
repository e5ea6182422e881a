foreach library $::env(NAPLO_LIBERTY) {
    read_liberty $library
}
read_db $::env(NAPLO_ODB)
read_spef $::env(NAPLO_SPEF)

set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_sdc $::env(NAPLO_SDC)

# drivers without parasitics, those without a load aside
puts "== annotation"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set block [ord::get_db_block]
foreach line [split $listing "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set term [$block findBTerm $name]
    if {$term eq "NULL"} {
        set term [$block findITerm $name]
    }
    if {$term ne "NULL"} {
        set net [$term getNet]
        if {$net eq "NULL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    }
    puts "unannotated $name"
}

puts "== check_setup"
check_setup -verbose

puts "== setup paths"
report_checks -path_delay max -group_path_count 4 -fields {slew cap fanout} -digits 3

puts "== hold paths"
report_checks -path_delay min -group_path_count 4 -fields {slew cap fanout} -digits 3

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== end"
