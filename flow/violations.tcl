# routed correct: detailed-routing DRC markers, unrouted nets and antenna violations
read_db $::env(ODB)
set block [ord::get_db_block]

set category [$block findMarkerCategory DRC]
if { $category == "NULL" } {
  error "the database holds no DRC markers of the detailed router"
}
set drc [$category getMarkerCount]

# a signal net with two or more pins and no wire is open
set open 0
foreach net [$block getNets] {
  if { [$net getSigType] != "SIGNAL" } { continue }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    puts "open: [$net getName]"
    incr open
  }
}

set antenna [check_antennas -verbose]

puts "drc $drc, open $open, antenna $antenna"
puts "violations = [expr { $drc + $open + $antenna }]"
