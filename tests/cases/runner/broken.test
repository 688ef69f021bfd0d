package require tcltest 2.5
namespace import ::tcltest::*

test broken-1 {a test before the load error} -body {
    expr {1 + 1}
} -result 2

no_such_command
