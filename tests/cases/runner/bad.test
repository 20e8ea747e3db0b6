package require tcltest
namespace import ::tcltest::*
configure {*}$::argv
test bad-1 {fails} -body {expr {1 + 1}} -result 3
cleanupTests
