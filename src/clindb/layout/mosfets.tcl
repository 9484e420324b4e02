set listing [open $::env(CLINDB_DEVICES)]
set folder $::env(CLINDB_GDS)

while {[gets $listing line] >= 0} {
    if {[llength $line] != 4} {
        puts stderr "mosfets: bad line: $line"
        exit 1
    }
    lassign $line name kind width length

    # DRAW
    # The gate is contacted on top only, so that drain and source can leave
    # downwards. The rings are drawn around whole rows.
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf 1
    dict set parameters guard 0
    dict set parameters topc 1
    dict set parameters botc 0
    load $name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw $parameters

    # WRITE
    gds write $folder/$name.gds
    puts "mosfets: wrote $folder/$name.gds"
}
close $listing
quit -noprompt
