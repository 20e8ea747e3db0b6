package require tcltest
namespace import ::tcltest::*
configure {*}$::argv
test good-1 {passes} -body {expr {1 + 1}} -result 2
cleanupTests
