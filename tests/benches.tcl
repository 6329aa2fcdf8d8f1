# the tests of a bench run broken: its cell missing from cases/BENCH_missing.sp, its
# instance line garbled by the string map garble, its print lines cut, and where cut
# lists meas, its meas lines cut; cells is a stand-in that runs the bench whole
proc broken_bench_tests {bench cells garble names cut} {
    global root cases
    set deck [file join $root benches $bench.sp]
    set cells [file join $cases $cells]

    test bench-$bench-missing {a missing cell fails the run} -body {
        run_deck $deck [file join $cases ${bench}_missing.sp] [scratch ${bench}_missing]
    } -returnCodes error -match glob -result {ngspice failed*}

    test bench-$bench-garbled {a garbled deck fails the run} -body {
        set text [slurp $deck]
        set garbled [string map $garble $text]
        if {$garbled eq $text} {
            error "$deck has none of [dict keys $garble]"
        }
        set path [file join [scratch ${bench}_garbled] $bench.sp]
        spit $path $garbled
        run_deck $path $cells [scratch ${bench}_garbled_run]
    } -returnCodes error -match glob -result {ngspice failed*}

    test bench-$bench-cut-print {a deck whose print lines are cut gives no figure} -body {
        set folder [scratch ${bench}_cut_print_run]
        run_deck [cut_deck $deck print ${bench}_cut_print] $cells $folder
        lmap name $names {
            catch {printed $folder $name} message
            set message
        }
    } -result [lmap name $names {string cat "no figure " $name}]

    if {"meas" in $cut} {
        test bench-$bench-cut-meas {a deck whose meas lines are cut fails the run} -body {
            run_deck [cut_deck $deck meas ${bench}_cut_meas] $cells [scratch ${bench}_cut_meas_run]
        } -returnCodes error -match glob -result {ngspice failed*}
    }
}

# the deck without its lines that start with the command given, indented or not
proc cut_deck {deck command name} {
    set text [slurp $deck]
    set cut [regsub -all -line "^\\s*$command\\s.*\$" $text {}]
    if {$cut eq $text} {
        error "$deck has no $command line"
    }
    set path [file join [scratch $name] [file tail $deck]]
    spit $path $cut
    return $path
}
