package require tcltest
namespace import ::tcltest::*
test pass-1 {adds} -body {expr {1 + 1}} -result 2
test fail-1 {a case that fails on purpose} -body {expr {1 + 1}} -result 3
cleanupTests
