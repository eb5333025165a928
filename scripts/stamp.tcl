# Writes the file that Magic left at $written to $out with a first line naming its generator.
proc stamp {written out first} {
    if {![file exists $written]} {
        puts stderr "[file tail [info script]]: no $written was written"
        exit 1
    }
    set in [open $written r]
    set body [read $in]
    close $in
    set fh [open $out w]
    puts $fh $first
    puts -nonewline $fh $body
    close $fh
    file delete $written
}
