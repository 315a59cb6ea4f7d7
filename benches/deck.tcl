proc write_deck {output title generator list_path instances analysis measures} {
    set handle [open $output w]
    puts $handle "* $title"
    puts $handle "* written by $generator from $list_path"
    puts $handle ""
    puts $handle [join $instances \n]
    puts $handle ""
    puts $handle ".control"
    puts $handle $analysis
    puts $handle [join $measures \n]
    puts $handle ".endc"
    puts $handle ""
    puts $handle ".end"
    close $handle
}
