# shared by the test files

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
lappend auto_path [file join $root lib]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc scratch {name} {
    global root
    set folder [file join $root build scratch $name]
    file delete -force $folder
    return $folder
}

# a Magic batch script: {rc text}; Magic exits 0 when its script stops on an error

proc magic_run {script environment} {
    global magicrc
    set rc [catch {exec env {*}$environment magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} text]
    if {!$rc && [regexp -line {^Error parsing .*$} $text]} {
        set rc 1
    }
    list $rc $text
}

# a generator call in Magic: {rc text files} with the files written under out

proc generate {call out} {
    global cases
    lassign [magic_run [file join $cases generate.tcl] [list KUTRO_CALL=$call KUTRO_OUT=$out]] rc text
    set files [lsort [glob -nocomplain -types f -directory $out */*]]
    list $rc $text $files
}

# a bench deck on stand-in cells: its printed figures, or an error

proc run_deck {deck cells folder {vdd 1.5} {osdi {}}} {
    file mkdir $folder
    set lines [lsearch -all -inline -not -regexp [split [slurp $deck] \n] {(?i)^\.param\s+vdd\s*=\s*\S+\s*$}]
    if {[llength [lsearch -all -regexp $lines {(?i)^\.param\s.*\mvdd\s*=}]]} {
        error "$deck sets vdd on a .param line with other parameters"
    }
    set text [join [list [lindex $lines 0] ".param vdd=$vdd" ".include [file normalize $cells]" {*}[lrange $lines 1 end]] \n]
    spit [file join $folder run.sp] $text

    # ngspice reads .spiceinit from its working folder; the default is two threads
    set init "set num_threads=1\n"
    foreach path $osdi {
        append init "osdi '[file normalize $path]'\n"
    }
    spit [file join $folder .spiceinit] $init
    set rc [catch {exec env -C $folder OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} output]
    spit [file join $folder run.txt] $output
    set errors [regexp -all -inline -line {^.*(?:[Ee]rror|unknown subckt|not found).*$} $output]
    if {$rc || [llength $errors]} {
        error "ngspice failed: [lindex [concat $errors [list [lindex [split $output \n] end]]] 0]"
    }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $output] {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$name = $value is not a finite number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name, only: [dict keys $figures]"
    }
    dict get $figures $name
}
