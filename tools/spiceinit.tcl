# The kit's MOS and resistor models are compiled, and ngspice loads them from a .spiceinit beside the deck.
proc spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi [file join $osdi $model.osdi]"
    }
    close $out
}
