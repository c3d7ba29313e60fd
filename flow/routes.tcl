set out $::env(BAUVIK_OUT)
read_db $::env(BAUVIK_ODB)

# ANTENNAS
set antennas [check_antennas -report_file $out/antennas.rpt]

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted; puts "unrouted [$net getName]" }
}

set file [open $out/routes.txt w]
puts $file "antennas $antennas"
puts $file "unrouted $unrouted"
close $file
