package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests checkout.sh]
set scratch [file join $root build checkout test]
set repository [file join $scratch repository]
set state [file join $scratch state]

# A throw-away repository of two committed files, with build/ ignored
proc repository {} {
    file delete -force $::scratch
    file mkdir $::repository
    set previous [pwd]
    cd $::repository
    try {
        exec git init -q
        foreach {name text} {.gitignore build/ notes.txt first tables.txt second} {
            set channel [open $name w]
            puts $channel $text
            close $channel
        }
        exec git add .gitignore notes.txt tables.txt
        exec git -c user.name=checkout -c user.email=checkout@localhost -c commit.gpgsign=false \
            commit -q -m "Test repository"
    } finally {
        cd $previous
    }
}

# Runs the script in a folder and returns its exit code and output
proc checkout {folder args} {
    set previous [pwd]
    cd $folder
    try {
        set code [catch {exec $::script {*}$args 2>@1} output options]
    } finally {
        cd $previous
    }
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Records the state of a fresh repository, after the edit if one is given,
# and checks it with the command
proc judge {edit command} {
    repository
    if {$edit ne ""} {
        set previous [pwd]
        cd $::repository
        try {
            exec sh -c $edit
        } finally {
            cd $previous
        }
    }
    lassign [checkout $::repository record $::state] code output
    if {$code} {
        error "record failed: $output"
    }
    checkout $::repository check $::state sh -c $command
}

# CLEAN RUNS

test checkout-unchanged {a command that writes nothing passes} -body {
    judge "" true
} -match glob -result {0 {checkout: sh -c true left the checkout as it was (0 changed*}}

test checkout-ignored {a file written under an ignored folder passes} -body {
    judge "" "mkdir -p build && echo built > build/view.txt"
} -match glob -result {0 *}

test checkout-dirty-kept {a change made before the record and left alone passes} -body {
    judge "echo edited >> notes.txt && echo new > draft.txt" true
} -match glob -result {0 {* (2 changed or untracked files before and after)}}

# CHANGES

test checkout-tracked {a changed tracked file fails} -body {
    judge "" "echo rewritten >> tables.txt"
} -result {1 {checkout: sh -c echo rewritten >> tables.txt changed the checkout:
    tables.txt modified}}

test checkout-untracked {a new untracked file fails} -body {
    judge "" "echo report > report.rst"
} -result {1 {checkout: sh -c echo report > report.rst changed the checkout:
    report.rst untracked}}

test checkout-deleted {a deleted tracked file fails} -body {
    judge "" "rm notes.txt"
} -result {1 {checkout: sh -c rm notes.txt changed the checkout:
    notes.txt deleted}}

test checkout-again {a file changed before the record and changed again fails} -body {
    judge "echo edited >> notes.txt" "echo again >> notes.txt"
} -result {1 {checkout: sh -c echo again >> notes.txt changed the checkout:
    notes.txt modified, changed again}}

test checkout-restored {a change made before the record and undone fails} -body {
    judge "echo edited >> notes.txt" "git checkout -q notes.txt"
} -result {1 {checkout: sh -c git checkout -q notes.txt changed the checkout:
    notes.txt back to its committed state}}

test checkout-both {every change is listed, in path order} -body {
    judge "" "echo rewritten >> tables.txt && echo report > report.rst && rm notes.txt"
} -match glob -result {1 {*changed the checkout:
    notes.txt deleted
    report.rst untracked
    tables.txt modified}}

# RUNS THAT CANNOT BE JUDGED

test checkout-command {a command that fails fails the check} -body {
    judge "" false
} -result {1 {checkout: sh -c false exited with 1}}

test checkout-missing {a missing state fails} -body {
    repository
    checkout $repository check [file join $scratch absent] true
} -match glob -result {1 {checkout: *absent: no such file (run tests/checkout.sh record first)}}

test checkout-garbled {a state line that does not parse fails} -body {
    repository
    set channel [open $state w]
    puts $channel "whisk checkout state\n M notes.txt"
    close $channel
    checkout $repository check $state true
} -match glob -result {1 {checkout: *state:2: cannot read " M notes.txt"}}

test checkout-foreign {a file that is not a state fails} -body {
    repository
    set channel [open $state w]
    puts $channel "notes.txt"
    close $channel
    checkout $repository check $state true
} -match glob -result {1 {checkout: *state:1: not a checkout state}}

test checkout-outside {a folder outside any git work tree fails} -body {
    file delete -force $scratch
    set folder [file join $scratch outside]
    file mkdir $folder
    set ::env(GIT_CEILING_DIRECTORIES) $scratch
    try {
        checkout $folder record $state
    } finally {
        unset ::env(GIT_CEILING_DIRECTORIES)
    }
} -match glob -result {1 {checkout: *outside is not in a git work tree}}

test checkout-git {a machine without git fails} -setup {
    repository
    set folder [file join $scratch bin]
    file mkdir $folder
    foreach tool {bash realpath} {
        file link -symbolic [file join $folder $tool] [auto_execok $tool]
    }
    set path $env(PATH)
    set env(PATH) $folder
} -body {
    checkout $repository record $state
} -cleanup {
    set env(PATH) $path
} -result {1 {checkout: git is not on PATH}}

cleanupTests
