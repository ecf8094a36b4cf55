# Layout checks of the routed block

set results $::env(FLOW_RESULTS)
set figures $::env(FLOW_FIGURES)

read_db $results/6_final.odb

# Check spacing and shorts after the fill cells
drt::check_drc -output_file $figures/route_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
set routing [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]

# Check antennas, placement and opens
set antenna [check_antennas -report_file $figures/antennas.rpt]
set placement [catch {check_placement -verbose -report_file_name $figures/placement.rpt}]
set opens [expr {[design_is_routed -verbose] ? 0 : 1}]

# Count the kit's DRC and antenna markers
set database [glob -nocomplain $::env(FLOW_KIT_DRC)/*_full.lyrdb]
if {[llength $database] != 1} {
  error "kit DRC left no report database"
}
set stream [open [lindex $database 0]]
set text [read $stream]
close $stream
if {![string match *</report-database>* $text]} {
  error "kit DRC report database is incomplete"
}
set kit [regexp -all {<item>} $text]

puts "layout routing = $routing"
puts "layout antenna = $antenna"
puts "layout placement = $placement"
puts "layout opens = $opens"
puts "layout kit_drc = $kit"
puts "layout total = [expr {$routing + $antenna + $placement + $opens + $kit}]"
