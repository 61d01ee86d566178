# capacitance-only extraction of wire.gds, set up as the sign-off's
crashbackups stop
if {[catch {
drc off
gds read wire.gds
load wire
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o wire.spice
} problem]} { puts "Error: $problem" } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
