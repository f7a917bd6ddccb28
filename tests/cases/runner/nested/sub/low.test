package require tcltest
namespace import ::tcltest::*
test pass-low {adds} -body {expr {1 + 1}} -result 2
cleanupTests
