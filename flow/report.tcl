read_db $::env(VENBIA_RESULTS)/6_final.odb

define_corners slow fast
read_liberty -corner slow $::env(VENBIA_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(VENBIA_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
read_spef $::env(VENBIA_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(VENBIA_SDC)

# CONSTRAINTS
puts "== check_setup"
check_setup -verbose

# SETUP AND RECOVERY AT SLOW
puts "== setup slow"
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 4

# HOLD AND REMOVAL AT FAST
puts "== hold fast"
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 4

puts "== end"
