# runs every tests/*.test in its own tclsh and sums the results
set passed 0
set failed 0
set skipped 0
set broken {}
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {$status && $fail == 0} {
        lappend broken [file tail $file]
        incr failed
    }
}
if {[llength $broken]} {
    puts "test files that ended without a clean summary: [join $broken {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
