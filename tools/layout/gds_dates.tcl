# GDS dates fixed, for a layout script that must write the same GDS bytes on every run (Magic, sourced by a block's
# layout script before its `gds write`). Each BGNLIB and BGNSTR record holds two dates: Magic writes the first
# (creation) from `gds datestamp VALUE` when set, else from the cell's .mag timestamp (the time the cell was made
# or saved), and the second (modification) always as the current time, whatever the option. Traced on `gds`,
# gds_dates_fixed copies, after each `gds write FILE`, the first date of every such record in FILE over its second:
#   source .../tools/layout/gds_dates.tcl
#   gds datestamp 0
#   trace add execution gds leave gds_dates_fixed
# Magic converts the dates with the local time zone: set env(TZ) for the same bytes on every machine.
proc gds_dates_fixed {cmd code result op} {
    if {$code != 0 || [lindex $cmd 1] ne "write"} return
    set f [lindex $cmd 2]
    if {[file extension $f] eq ""} { append f .gds }
    set fh [open $f rb]; set data [read $fh]; close $fh
    set n [string length $data]
    set pos 0; set fixed 0; set end 0
    # records: length (2 bytes, big-endian, the header included), record type, data type; BGNLIB 0x01 and BGNSTR
    # 0x05 (28 bytes: two dates of six 2-byte numbers), ENDLIB 0x04 ends the stream
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Scc len type dtype
        set len [expr {$len & 0xffff}]; set type [expr {$type & 0xff}]
        if {$len < 4 || $pos + $len > $n} break
        if {($type == 0x01 || $type == 0x05) && $len == 28} {
            set data [string replace $data [expr {$pos + 16}] [expr {$pos + 27}] \
                          [string range $data [expr {$pos + 4}] [expr {$pos + 15}]]]
            incr fixed
        }
        if {$type == 0x04} { set end 1; break }
        incr pos $len
    }
    if {!$end || !$fixed} { error "gds_dates_fixed: $f: no GDS stream (record at byte $pos)" }
    set fh [open $f wb]; puts -nonewline $fh $data; close $fh
    puts "gds_dates_fixed: $f: $fixed dates copied"
}
