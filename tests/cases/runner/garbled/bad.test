package require tcltest
namespace import ::tcltest::*
test pass-3 {adds} -body {expr {1 + 1} -result 2
cleanupTests
