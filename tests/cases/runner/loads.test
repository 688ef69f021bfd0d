package require tcltest 2.5
namespace import ::tcltest::*

test loads-1 {a file that loads runs its test} -body {
    expr {1 + 1}
} -result 2
