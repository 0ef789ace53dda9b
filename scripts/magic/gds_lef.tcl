# GDS and LEF from a generated cell
set cell $::env(CELL)
set dir build
if {[info exists ::env(DIR)]} { set dir $::env(DIR) }

# Fail on any error, because Magic itself exits 0 after a script error
proc fail {message} {
    puts stderr "gds_lef: $message"
    exit 1
}

# Write the GDS and the LEF; Magic would load a missing file as an empty cell
if {![file exists $dir/mag/$cell.mag]} { fail "$cell: no $dir/mag/$cell.mag" }
drc off
load $dir/mag/$cell.mag
select top cell
gds write $dir/gds/$cell.gds
lef write $dir/lef/$cell.lef

# Add every mcon cut to the obstructions. Magic leaves cut layers out of the
# LEF, and the block router then dropped a via of its own 0.02 um from an
# in-cell mcon on tavel_ama1_1's CIN (ct.2).
if {[catch {
    set cuts {}
    set layer ""
    set mag [open $dir/mag/$cell.mag]
    foreach line [split [read $mag] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "viali" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            # Rects are in Magic's 5 nm units (magscale 1 2)
            lappend cuts [format "        RECT %.3f %.3f %.3f %.3f ;" \
                [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
    }
    close $mag

    set lef [open $dir/lef/$cell.lef]
    set lines [split [read -nonewline $lef] "\n"]
    close $lef
} message]} {
    fail "$cell: $message"
}
if {[llength $cuts] == 0} { fail "$cell: the layout has no mcon cut" }

set out {}
set added 0
foreach line $lines {
    if {!$added && $line eq "END $cell"} {
        if {[lsearch -exact $out "  OBS"] < 0} {
            lappend out "  OBS"
        } elseif {[lindex $out end] eq "  END"} {
            set out [lrange $out 0 end-1]
        } else {
            fail "$cell: the LEF's obstructions do not end the macro"
        }
        lappend out "      LAYER mcon ;"
        set out [concat $out $cuts]
        lappend out "  END"
        set added 1
    }
    lappend out $line
}
if {!$added} { fail "$cell: the LEF has no END $cell line" }
if {[catch {
    set lef [open $dir/lef/$cell.lef w]
    puts $lef [join $out "\n"]
    close $lef
} message]} {
    fail "$cell: $message"
}
puts "gds_lef: $cell: [llength $cuts] mcon cuts added to the LEF obstructions"
quit -noprompt
