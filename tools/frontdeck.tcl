# tclsh tools/frontdeck.tcl KIND IN OUT: a bench of kc_amp rewritten for kc_front,
# so the two blocks are held to the same stimuli, loads, probes and calibration.
# The ideal 5 uA into ibias goes, and the reference gives the amplifier its
# current with its out2 to out4 open:
#   whole  the deck's kc_amp becomes kc_front (op, thd), its inner nets probed
#          through the amplifier's instance xamp
#   core   the deck's kc_amp_core keeps its own ibias net, fed by kc_bias's out1
#          (stb, aux, slew, whose loops open between the core and its network)
#   loops  as core, with the deck's transient and what reads it taken out (aux: the
#          common-mode step's settling is the core's and its network's, which
#          kc_amp's own aux bench reads, and no row of kc_front reads it)
# make writes build/decks/front_*.sp with it; it stops on any deck that does not
# have exactly one ideal ibias source and one instance of the cell it rewrites

namespace eval frontdeck {}

# the lines of the deck that match pattern, which must be exactly one
proc frontdeck::single {lines pattern what} {
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "frontdeck: the deck has [llength $found] lines of $what, not one"
    }
    lindex $found 0
}

# the lines without the control section's transient: from the comment lines above
# its tran line to the end of the section
proc frontdeck::untransient {lines} {
    set start [single $lines {^tran\s} "a transient analysis"]
    set end [single $lines {^\.endc\s*$} ".endc"]
    if {$end < $start} {
        error "frontdeck: the transient lies outside the control section"
    }
    while {$start > 0 && [string match {\**} [lindex $lines $start-1]]} {
        incr start -1
    }
    lreplace $lines $start $end-1
}

proc frontdeck::rewrite {kind text} {
    set lines [split $text \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} {
        error "frontdeck: the deck has no title line"
    }
    set source [single $lines {^ibias\s+vdd\s+ibias\s+5u\s*$} "the ideal source ibias vdd ibias 5u"]
    switch -- $kind {
        whole {
            set k [single $lines {^xdut\s.*\skc_amp\s*$} "an instance xdut of kc_amp"]
            set nets [lrange [regexp -all -inline {\S+} [lindex $lines $k]] 1 end-1]
            if {[lrange $nets 0 7] ne {inp inn outp outn vcm ibias vdd vss}} {
                error "frontdeck: xdut's nets are $nets, not inp inn outp outn vcm ibias vdd vss and the trim pins"
            }
            # the trim pins' nets follow the supplies on both cells
            lset lines $k [join [concat xdut inp inn outp outn vcm out2 out3 out4 vdd vss [lrange $nets 8 end] kc_front]]
            set lines [lreplace $lines $source $source "* the reference inside kc_front feeds ibias; its out2 to out4 are open"]
            # inner nets of the amplifier now lie one instance deeper
            set lines [lmap line $lines {
                regsub -all {\mxdut\.} $line {xdut.xamp.}
            }]
        }
        core -
        loops {
            set k [single $lines {^xcore\s.*\skc_amp_core\s*$} "an instance xcore of kc_amp_core"]
            set nets [regexp -all -inline {\S+} [lindex $lines $k]]
            if {[lindex $nets 10] ne "ibias"} {
                error "frontdeck: xcore's ibias pin is on [lindex $nets 10], not on ibias"
            }
            set lines [lreplace $lines $source $source \
                "* the reference feeds ibias, as in kc_front; its out2 to out4 are open" \
                "xbias ibias out2 out3 out4 vdd vss kc_bias"]
            if {$kind eq "loops"} {
                set lines [untransient $lines]
            }
        }
        default {
            error "frontdeck: kind $kind is neither whole, core nor loops"
        }
    }
    lset lines 0 "[lindex $lines 0], on kc_front's reference (written by tools/frontdeck.tcl; do not edit)"
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/frontdeck.tcl whole|core|loops IN OUT"
        exit 2
    }
    lassign $argv kind in out
    if {[catch {
        set channel [open $in]
        set text [read $channel]
        close $channel
        set rewritten [frontdeck::rewrite $kind $text]
    } message]} {
        puts stderr "$in: $message"
        exit 1
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $rewritten
    close $channel
}
