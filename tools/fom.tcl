# figures of merit of the level-shifting paper (Tables 2 and 3) and the DTMOS paper
# (Table 1), recomputed from the figures they print, and of kc_amp from a sign-off
# run: FOMSS = GBW CL / P in MHz pF / uW and FOMLS = SR CL / P in V/us pF / uW

namespace eval fom {}

proc fom::merit {gbw_mhz sr_v_us cl_pf p_uw} {
    if {$p_uw <= 0 || $cl_pf <= 0} {
        error "a power of $p_uw uW or a load of $cl_pf pF gives no figure of merit"
    }
    list [expr {double($gbw_mhz) * $cl_pf / $p_uw}] [expr {double($sr_v_us) * $cl_pf / $p_uw}]
}

# the level-shifting paper at +-0.3 V and 10 pF: where, total current (uA, blank in
# Table 2), GBW (MHz), SR+ and SR- (V/us), Pdiss (uW), and FOMSS and FOMLS as printed
proc fom::level_shifting {} {
    list \
        {"Table 2" "" 16.1 8.4 8.4 24.8 6.49 3.39} \
        {"Table 3, tt 27 C" 82.7 16.1 8.4 8.4 24.8 6.49 3.39} \
        {"Table 3, ff 27 C" 85.6 16.8 8.8 8.8 25.7 6.54 3.43} \
        {"Table 3, fs 27 C" 83.9 11.3 7.4 7.4 25.2 4.49 2.94} \
        {"Table 3, sf 27 C" 83.7 15.4 8.6 8.6 25.1 6.13 3.42} \
        {"Table 3, ss 27 C" 83.3 14.1 7.7 7.7 25.0 5.64 3.08} \
        {"Table 3, tt 0 C" 83.8 16.4 8.3 8.3 25.1 6.52 3.3} \
        {"Table 3, ff 0 C" 85.0 17.6 8.8 8.8 25.5 6.9 3.45} \
        {"Table 3, fs 0 C" 82.9 11.0 7.2 7.2 24.9 4.42 2.9} \
        {"Table 3, sf 0 C" 82.9 13.7 8.5 8.5 24.9 5.51 3.42} \
        {"Table 3, ss 0 C" 82.3 10.1 7.1 7.1 24.7 4.09 2.88} \
        {"Table 3, tt 100 C" 84.7 13.7 8.4 8.4 25.4 5.39 3.31} \
        {"Table 3, ff 100 C" 85.8 14.0 8.6 8.6 25.7 5.44 3.34} \
        {"Table 3, fs 100 C" 85.5 11.0 7.6 7.6 25.7 4.29 2.96} \
        {"Table 3, sf 100 C" 85.1 13.8 8.6 8.6 25.5 5.41 3.37} \
        {"Table 3, ss 100 C" 83.6 13.4 8.1 8.1 25.1 5.34 3.23}
}

# the DTMOS paper's Table 1: column, GBW (MHz), SR+ and SR- in magnitude (V/us,
# blank where not printed), CL (pF), power (uW)
proc fom::dtmos {} {
    list \
        {"proposed" 59.12 105 44.5 2 97} \
        {"PFA" 27.6 450 177 2 112} \
        {"DTMOS" 103.51 148.4 50 2 248} \
        {"[5]-(A) simulated in the paper" 22.1 203 86.5 5 280} \
        {"[5] (C)" 0.47 42 80 80 140} \
        {"[5] (B)" 0.41 92 76 80 120} \
        {"[5] (A)" 0.725 100 78 80 120} \
        {"[4]" 69 226 "" 2 450}
}

# the lesser slew rate where both are given
proc fom::slew {plus minus} {
    if {$minus eq ""} {
        return $plus
    }
    expr {min($plus, $minus)}
}

# the level-shifting paper's rows: where, P printed, FOMSS and FOMLS printed and
# recomputed from it, and P from the current at the full 0.6 V with its FOMSS and FOMLS
proc fom::level_shifting_rows {} {
    set rows {}
    foreach entry [level_shifting] {
        lassign $entry where current gbw plus minus power fomss fomls
        lassign [merit $gbw [slew $plus $minus] 10 $power] ss ls
        if {$current eq ""} {
            set full ""
            set full_ss ""
            set full_ls ""
        } else {
            set full [expr {$current * 0.6}]
            lassign [merit $gbw [slew $plus $minus] 10 $full] full_ss full_ls
        }
        lappend rows [list $where $power $fomss $fomls $ss $ls $full $full_ss $full_ls]
    }
    return $rows
}

proc fom::dtmos_rows {} {
    lmap entry [dtmos] {
        lassign $entry column gbw plus minus cl power
        concat [list $column $cl $power] [merit $gbw [slew $plus $minus] $cl $power]
    }
}
