package require tcltest 2.5
namespace import ::tcltest::*

test listed-passes {a test that passes} -body {
    expr {1 + 1}
} -result 2

test listed-fails {a test that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
