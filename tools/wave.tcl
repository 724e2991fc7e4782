# Header names and rows of numbers of a wrdata file written with wr_singlescale and
# wr_vecnames. A file that cannot be read, a header without time first, a short row, a
# value that is not a finite number or time going backwards raises an error.
proc read_wave_rows {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column (header: [lindex $lines 0])"
    }

    set width [llength $names]
    set rows {}
    set number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $width} {
            error "$path:$number: [llength $row] values, the header has $width"
        }
        foreach item $row {
            if {![string is double -strict $item] || [string match -nocase *nan* $item]
                    || [string match -nocase *inf* $item]} {
                error "$path:$number: '$item' is not a number"
            }
        }
        set time [lindex $row 0]
        if {$previous ne "" && $time < $previous} {
            error "$path:$number: time goes backwards"
        }
        set previous $time
        lappend rows $row
    }
    return [list $names $rows]
}
