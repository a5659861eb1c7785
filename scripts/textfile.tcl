# whole text of an input file, or an error that names it
proc read_text {path what} {
    if {![file readable $path]} {
        error "$what '$path' cannot be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
