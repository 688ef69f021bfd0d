package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root whisk schematic.tcl]
set cases [file join $root tests cases schematic]
set scratch [file join $root build schematic test]
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name.cdl]
}

proc save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Device lines of a dense CDL, without the first line that names the source
proc devices {text} {
    lsearch -all -inline -regexp [split $text \n] {^[Mm]}
}

# BANDS

test schematic-bands {band heights come from both templates, in nm} -body {
    lmap role {source dense} {
        list $role [::whisk::schematic::library $role] \
            [::whisk::schematic::band $role n] [::whisk::schematic::band $role p]
    }
} -result {{source whisk_sc8t 650 1000} {dense whisk_sc7t 530 780}}

# WIDTH RULE
# Expected widths are W x 530/650 for nMOS and W x 780/1000
# for pMOS, floored to 0.01 um, then raised to W_min.

test schematic-width-nfet {0.65 x 530/650 is exactly 0.53, not 0.52} -body {
    ::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.65 0.15
} -result {sky130_fd_pr__nfet_01v8 0.53}

test schematic-width-pfet {a 1.00 um pfet_01v8_hvt becomes 0.78} -body {
    ::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 1.00 0.15
} -result {sky130_fd_pr__pfet_01v8_hvt 0.78}

# Doubles give 1.58 and 1.16 for these two
test schematic-width-exact {products that land on the grid are not floored a step low} -body {
    list [::whisk::schematic::width sky130_fd_pr__nfet_01v8 1.95 0.15] \
        [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 1.50 0.15]
} -result {{sky130_fd_pr__nfet_01v8 1.59} {sky130_fd_pr__pfet_01v8_hvt 1.17}}

test schematic-width-floor {widths are floored where rounding would go up} -body {
    list [::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.50 0.15] \
        [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.75 0.15] \
        [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.74 0.15]
} -result {{sky130_fd_pr__special_nfet_01v8 0.40} {sky130_fd_pr__pfet_01v8_hvt 0.58} {sky130_fd_pr__pfet_01v8_hvt 0.57}}

test schematic-width-nfet-042 {an nfet whose W_new is exactly 0.42 stays nfet_01v8} -body {
    ::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.52 0.15
} -result {sky130_fd_pr__nfet_01v8 0.42}

test schematic-width-nfet-041 {an nfet whose W_new is 0.41 becomes the special nFET} -body {
    ::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.51 0.15
} -result {sky130_fd_pr__special_nfet_01v8 0.41}

test schematic-width-pfet-042 {a pfet whose W_new is exactly 0.42 stays pfet_01v8_hvt} -body {
    ::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.54 0.15
} -result {sky130_fd_pr__pfet_01v8_hvt 0.42}

test schematic-width-pfet-041 {a pfet whose W_new is 0.41 becomes the special pFET} -body {
    ::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.53 0.15
} -result {sky130_fd_pr__special_pfet_01v8_hvt 0.41}

# 0.46, 0.45 and 0.44 scale to 0.375, 0.367 and 0.359
test schematic-width-least {a width that floors below 0.36 is raised to 0.36, one above is kept} -body {
    lmap w {0.46 0.45 0.44 0.42} {
        ::whisk::schematic::width sky130_fd_pr__nfet_01v8 $w 0.15
    }
} -result [list \
    {sky130_fd_pr__special_nfet_01v8 0.37} {sky130_fd_pr__special_nfet_01v8 0.36} \
    {sky130_fd_pr__special_nfet_01v8 0.36} {sky130_fd_pr__special_nfet_01v8 0.36}]

test schematic-width-pfet-least {a 0.42 um pfet becomes a 0.36 um special pFET} -body {
    ::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.42 0.15
} -result {sky130_fd_pr__special_pfet_01v8_hvt 0.36}

test schematic-width-length {W_min is 0.36 up to L 0.18 and 0.42 from L 0.19} -body {
    list [::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.42 0.18] \
        [::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.42 0.19] \
        [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.42 0.18] \
        [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.42 0.19]
} -result {{sky130_fd_pr__special_nfet_01v8 0.36} {sky130_fd_pr__nfet_01v8 0.42} {sky130_fd_pr__special_pfet_01v8_hvt 0.36} {sky130_fd_pr__pfet_01v8_hvt 0.42}}

test schematic-width-long {a long device stays nfet_01v8 at 0.42, or scales where it is wider} -body {
    list [::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.42 1.00] \
        [::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.51 1.00] \
        [::whisk::schematic::width sky130_fd_pr__nfet_01v8 0.60 1.00]
} -result {{sky130_fd_pr__nfet_01v8 0.42} {sky130_fd_pr__nfet_01v8 0.42} {sky130_fd_pr__nfet_01v8 0.48}}

test schematic-width-short-name {a model named without the kit prefix is taken} -body {
    ::whisk::schematic::width NFET_01V8 0.65 0.15
} -result {sky130_fd_pr__nfet_01v8 0.53}

# pfet_01v8_hvt at W 0.42 and L 0.45 to 0.6 stops ngspice at ss
test schematic-width-unstable-low {a pfet of W_new 0.42 at L 0.45 fails} -body {
    ::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.54 0.45
} -returnCodes error -result {sky130_fd_pr__pfet_01v8_hvt W 0.54 L 0.45: becomes W 0.42, which stops ngspice at ss (negative Pclm)}

test schematic-width-unstable-high {a pfet of W 0.42 at L 0.6 fails} -body {
    ::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.42 0.6
} -returnCodes error -result {sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.60: becomes W 0.42, which stops ngspice at ss (negative Pclm)}

test schematic-width-unstable-past {a step past each edge of the unstable range passes} -body {
    list [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.54 0.44] \
        [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.54 0.61] \
        [::whisk::schematic::width sky130_fd_pr__pfet_01v8_hvt 0.56 0.5]
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42} {sky130_fd_pr__pfet_01v8_hvt 0.42} {sky130_fd_pr__pfet_01v8_hvt 0.43}}

test schematic-width-model {a model without a width rule fails, naming the device} -body {
    ::whisk::schematic::width sky130_fd_pr__nfet_01v8_lvt 0.65 0.15
} -returnCodes error -result {sky130_fd_pr__nfet_01v8_lvt W 0.65 L 0.15: no width rule for this model, only for sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt}

test schematic-width-special {a special device in the source fails} -body {
    ::whisk::schematic::width sky130_fd_pr__special_nfet_01v8 0.42 0.15
} -returnCodes error -match glob -result {sky130_fd_pr__special_nfet_01v8 W 0.42 L 0.15: no width rule*}

test schematic-width-resistor {a model that is no MOS fails} -body {
    ::whisk::schematic::width sky130_fd_pr__res_generic_po 0.65 0.15
} -returnCodes error -match glob -result {sky130_fd_pr__res_generic_po W 0.65 L 0.15: no width rule*}

test schematic-width-size {a W or L that is not a size fails} -body {
    lmap {w l} {wide 0.15 0.65 0 -0.65 0.15 0.65 0.15x 0.423 0.15} {
        catch {::whisk::schematic::width sky130_fd_pr__nfet_01v8 $w $l} message
        set message
    }
} -result {{W wide is not a size} {L 0 is not a size} {W -0.65 is not a size} {L 0.15x is not a size} {W 0.423 is off the 0.005 um grid}}

# DENSE CDL

test schematic-dense-inv {the dense inverter keeps names, nodes, L and comments} -body {
    ::whisk::schematic::dense [file join $root cells inv_1 inv_1.cdl]
} -result {* Generated by make sc7t-cdl (whisk/schematic.tcl) from cells/inv_1/inv_1.cdl; do not edit.
* inv_1: Y = !A

.SUBCKT whisk_sc7t__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ENDS whisk_sc7t__inv_1
}

test schematic-dense-special {0.42 um devices become special devices under their own names} -body {
    devices [::whisk::schematic::dense [case special]]
} -result {{ME_n Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15} {MC_i A Y A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.00} {MP_p Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15} {MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15}}

# 1.30/2 = 0.65 -> 0.53, 0.84/2 = 0.42 -> 0.36, 1.26/3 = 0.42 at L 1 -> 0.42,
# 2.00/2 = 1.00 -> 0.78
test schematic-dense-fingers {a device of several fingers is ruled on one finger} -body {
    devices [::whisk::schematic::dense [case fingers]]
} -result {{MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=2} {MN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.72 l=0.15 nf=2} {MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=1.00 nf=3} {MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.56 l=0.15 nf=2} {MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15 nf=1}}

test schematic-dense-split {a W that does not split into its fingers on the grid fails} -body {
    ::whisk::schematic::dense [case split]
} -returnCodes error -match glob -result {*split.cdl:6: cannot convert MP0 (W 1.00 does not split into 3 fingers on the 0.005 um grid): *}

test schematic-dense-forms {sizes in metres and Magic's scale, continuations and lower case read alike} -body {
    ::whisk::schematic::dense [case forms]
} -result {* Generated by make sc7t-cdl (whisk/schematic.tcl) from tests/cases/schematic/forms.cdl; do not edit.
* forms: sizes in metres and Magic's scale, spaces around =, a continuation,
* lower-case keywords and an .ends without a name

.subckt whisk_sc7t__forms A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
mn1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* a comment between a line and its continuation
.ends
}

test schematic-dense-missing {a missing CDL fails} -body {
    ::whisk::schematic::dense [case absent]
} -returnCodes error -match glob -result {*absent.cdl: no such file}

test schematic-dense-garbled {an M line that cannot be read fails with its line} -body {
    ::whisk::schematic::dense [case garbled]
} -returnCodes error -match glob -result {*garbled.cdl:5: cannot convert MN0 ("w=0.65" stands where a node or the model belongs): MN0 Y A VGND *}

test schematic-dense-twice {a second subcircuit fails} -body {
    ::whisk::schematic::dense [case twice]
} -returnCodes error -match glob -result {*twice.cdl:9: a second .SUBCKT, a file holds one cell}

test schematic-dense-model {a model without a width rule fails with its line and device} -body {
    ::whisk::schematic::dense [case lvt]
} -returnCodes error -match glob -result {*lvt.cdl:5: cannot convert MN0 (sky130_fd_pr__nfet_01v8_lvt W 0.65 L 0.15: no width rule*}

test schematic-dense-unstable {a pfet that becomes W 0.42 at L 0.5 fails} -body {
    ::whisk::schematic::dense [case unstable]
} -returnCodes error -match glob -result {*unstable.cdl:6: cannot convert MP0 (sky130_fd_pr__pfet_01v8_hvt W 0.54 L 0.50: becomes W 0.42, *}

test schematic-dense-parameter {an unknown parameter fails} -body {
    ::whisk::schematic::dense [case parameter]
} -returnCodes error -match glob -result {*parameter.cdl:5: cannot convert MN0 (unknown parameter ad=): *}

test schematic-dense-loose {a CDL without a subcircuit fails} -body {
    ::whisk::schematic::dense [case loose]
} -returnCodes error -match glob -result {*loose.cdl:3: device line outside the subcircuit: MN0 *}

test schematic-dense-outside {a device after .ENDS fails} -body {
    ::whisk::schematic::dense [case outside]
} -returnCodes error -match glob -result {*outside.cdl:7: device line outside the subcircuit: MP0 *}

test schematic-dense-empty {a CDL with comments only fails} -setup {
    save [file join $scratch empty.cdl] "* nothing here\n"
} -body {
    ::whisk::schematic::dense [file join $scratch empty.cdl]
} -returnCodes error -match glob -result {*empty.cdl: no .SUBCKT}

test schematic-dense-unclosed {a subcircuit without .ENDS fails} -body {
    ::whisk::schematic::dense [case unclosed]
} -returnCodes error -match glob -result {*unclosed.cdl: whisk_sc8t__unclosed has no .ENDS}

test schematic-dense-ends {an .ENDS that names another subcircuit fails} -body {
    ::whisk::schematic::dense [case ends]
} -returnCodes error -match glob -result {*ends.cdl:7: ".ENDS whisk_sc8t__inv_1" does not close whisk_sc8t__ends}

test schematic-dense-twice-given {a parameter given twice fails} -body {
    ::whisk::schematic::device {MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 W=0.42}
} -returnCodes error -result {w= given twice}

test schematic-dense-kitname {a subcircuit not named whisk_sc8t__CELL fails} -body {
    ::whisk::schematic::dense [case kitname]
} -returnCodes error -match glob -result {*kitname.cdl:3: subcircuit "sky130_fd_sc_hd__kitname" is not named whisk_sc8t__CELL}

test schematic-dense-renamed {a subcircuit of another cell than the file's fails} -body {
    ::whisk::schematic::dense [case renamed]
} -returnCodes error -match glob -result {*renamed.cdl:3: subcircuit whisk_sc8t__inv_1 does not match the file name}

test schematic-dense-repeated {a device name given twice fails} -body {
    ::whisk::schematic::dense [case repeated]
} -returnCodes error -match glob -result {*repeated.cdl:6: a second device mn0}

test schematic-dense-instance {a kit FET placed as a subcircuit fails} -body {
    ::whisk::schematic::dense [case instance]
} -returnCodes error -match glob -result {*instance.cdl:6: only .SUBCKT, .ENDS and M lines can be converted: X0 *}

# COMMAND LINE

proc command {args} {
    set script [file join $::root whisk schematic.tcl]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

test schematic-command-write {the command writes the dense CDL} -setup {
    set out [file join $scratch command special.cdl]
    file delete -force [file dirname $out]
} -body {
    list [command [case special] $out] \
        [expr {[::whisk::table::contents $out] eq [::whisk::schematic::dense [case special]]}]
} -result {{0 {}} 1}

test schematic-command-fail {the command exits 1 on a bad CDL and writes nothing} -setup {
    set out [file join $scratch command garbled.cdl]
    file delete -force [file dirname $out]
} -body {
    lassign [command [case garbled] $out] code output
    list $code [string match {schematic: *garbled.cdl:5: cannot convert MN0*} $output] \
        [glob -nocomplain -directory [file dirname $out] *]
} -result {1 1 {}}

test schematic-command-usage {the command exits 1 without two paths} -body {
    command [case special]
} -result {1 {schematic: usage: tclsh whisk/schematic.tcl SOURCE.cdl OUT.cdl}}

test schematic-command-source {the command refuses to write over its source} -body {
    lindex [command [case special] [case special]] 0
} -result 1

# COMMITTED VIEWS

test schematic-views {every committed dense CDL equals a fresh run on its source} -body {
    join [::whisk::schematic::stale [file join $root cells] \
        [file join $root libs whisk_sc7t cdl]] \n
} -result {}

test schematic-views-none {a folder of cells with no CDL fails} -setup {
    file mkdir [file join $scratch nocells]
} -body {
    ::whisk::schematic::stale [file join $scratch nocells] [file join $root libs whisk_sc7t cdl]
} -returnCodes error -match glob -result {no source CDL in *nocells}

# A copy of two sources and their dense CDLs under build/, for tests that
# take one of them away or change it
proc tree {} {
    set folder [file join $::scratch tree]
    file delete -force $folder
    foreach cell {inv_1 dinv_1} {
        file mkdir [file join $folder cells $cell]
        set path [file join $folder cells $cell $cell.cdl]
        file copy [file join $::root cells $cell $cell.cdl] $path
        save [file join $folder cdl whisk_sc7t__$cell.cdl] [::whisk::schematic::dense $path]
    }
    return $folder
}

proc stale {folder} {
    set lines [::whisk::schematic::stale [file join $folder cells] [file join $folder cdl]]
    return [lmap line $lines {string map [list [::whisk::table::relative $folder]/ ""] $line}]
}

test schematic-views-fresh {a tree of fresh dense CDLs passes} -body {
    stale [tree]
} -result {}

test schematic-views-no-dense {a source with no committed dense CDL fails} -body {
    set folder [tree]
    file delete [file join $folder cdl whisk_sc7t__dinv_1.cdl]
    stale $folder
} -result {{cells/dinv_1/dinv_1.cdl has no dense CDL cdl/whisk_sc7t__dinv_1.cdl}}

test schematic-views-no-source {a committed dense CDL with no source fails} -body {
    set folder [tree]
    file delete -force [file join $folder cells dinv_1]
    stale $folder
} -result {{cdl/whisk_sc7t__dinv_1.cdl has no source cells/dinv_1/dinv_1.cdl}}

test schematic-views-changed {a committed dense CDL that differs from a fresh run fails} -body {
    set folder [tree]
    set path [file join $folder cdl whisk_sc7t__inv_1.cdl]
    save $path [string map {w=0.53 w=0.52} [::whisk::table::contents $path]]
    stale $folder
} -result {{cdl/whisk_sc7t__inv_1.cdl differs from a fresh run on cells/inv_1/inv_1.cdl}}

test schematic-views-source-changed {a source changed since its dense CDL was written fails} -body {
    set folder [tree]
    set path [file join $folder cells inv_1 inv_1.cdl]
    save $path [string map {w=1.00 w=0.99} [::whisk::table::contents $path]]
    stale $folder
} -result {{cdl/whisk_sc7t__inv_1.cdl differs from a fresh run on cells/inv_1/inv_1.cdl}}

test schematic-views-garbled {a source that cannot be converted fails} -body {
    set folder [tree]
    set path [file join $folder cells inv_1 inv_1.cdl]
    save $path [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt} [::whisk::table::contents $path]]
    stale $folder
} -match glob -result {{*inv_1.cdl:5: cannot convert MN0 (sky130_fd_pr__nfet_01v8_lvt *}}

cleanupTests
