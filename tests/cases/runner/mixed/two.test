package require tcltest
namespace import ::tcltest::*
test pass-2 {adds} -body {expr {2 + 2}} -result 4
cleanupTests
