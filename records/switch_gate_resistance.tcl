# ext2sim and extresist read and write in the current folder
set gds [file normalize $::env(GDS)]
cd [file normalize $::env(EXTRACT_DIR)]

# EXTRACTION
gds read $gds
load switches
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
# Only the rail gates get resistance. The whole block with resistance, some 9,000 resistors,
# does not finish switch_ron in 30 minutes.
extresist tolerance 10
foreach net {GPS GNS GPR GNR} { extresist include $net }
extresist all

# NETLIST
# extresist splits every net into nodes named NET.tN, and the label keeps the bare name
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o switches_magic.spice

# PORT ORDER
set handle [open switches_magic.spice r]
set text [read $handle]
close $handle
set order "VDD VSS EN SEL POL SUM DRVS DRVR"
set lines {}
set found 0
foreach line [split $text "\n"] {
    if {[string match ".subckt switches *" $line]} {
        set ports [lrange $line 2 end]
        if {[lsort $ports] ne [lsort $order]} {
            puts stderr "switches ports $ports differ from $order"
            exit 1
        }
        set line ".subckt switches $order"
        incr found
    }
    lappend lines $line
}
if {$found != 1} {
    puts stderr "no single .subckt switches line in switches_magic.spice"
    exit 1
}
set handle [open switches.spice w]
puts -nonewline $handle [join $lines "\n"]
close $handle
quit -noprompt
