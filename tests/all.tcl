package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests]
file mkdir [file join [pwd] build tests]

# Count the results of every file, since runAllTests exits 0 either way.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}
foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    source $file
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
