set status 0
if {[catch {
    crashbackups stop
    drc off
    set name $env(ARRAY_NAME)
    gds read $name.gds
    load $name
    select top cell
    expand
    flatten flat_$name
    load flat_$name
    select top cell

    # sign-off's settings, every coupling kept
    extract do local
    extract no resistance
    extract do aliases
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all
    ext2spice -o $name.spice
    puts "weights: extracted $name"
} message]} {
    puts stderr "extract: $message"
    set status 1
}
quit $status -noprompt
