package require tcltest
namespace import ::tcltest::*
configure {*}$::argv
test skip-1 {skipped} -constraints nonexistent -body {expr 1} -result 1
cleanupTests
