package require tcltest
namespace import ::tcltest::*
test pass-top {adds} -body {expr {1 + 1}} -result 2
cleanupTests
