# Drawing rules of sky130A that the paint helpers use (um), by rule name.
# The standard-cell values apply under areaid.standardc.

namespace eval ::whisk::kitrules {
    variable rules {
        diff/tap.1      0.15
        diff/tap.3      0.27
        diff/tap.8      0.18
        diff/tap.9      0.34
        poly.1a         0.15
        poly.2          0.21
        poly.4          0.075
        poly.7          0.25
        poly.8          0.13
        licon.1         0.17
        licon.2         0.17
        licon.5a        0.04
        licon.5c        0.06
        licon.8         0.05
        licon.8a        0.08
        licon.11        0.055
        licon.14        0.19
        li.1            0.17
        li.3            0.17
        li.5            0.08
        npc.4           0.1
        ct.1            0.17
        m1.1            0.14
        m1.2            0.14
        m1.4            0.03
        m1.5            0.06
        w_min           0.42
    }
}

proc ::whisk::kitrules::get {} {
    variable rules
    return $rules
}

proc ::whisk::kitrules::value {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "no rule $name"
    }
    return [dict get $rules $name]
}
