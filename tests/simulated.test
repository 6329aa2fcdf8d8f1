package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $root sizing simulated.tcl]
set case [file join $cases simulated]

set extra [file join $cases simulated-figures]
set front [file join $cases simulated-front]

# a copy of the case's run folder, the runs of make figures and kc_front's run
# with one file changed, named from the run folder (spec/..., netlists/...,
# report.json), the figures' runs (figures/...) or kc_front's run (front/...):
# {rc output text}
proc copy_run {name {file ""} {map {}}} {
    global case script extra front
    set folder [scratch simulated_$name]
    file mkdir $folder
    file copy [file join $case spec] [file join $folder spec]
    file copy [file join $case netlists] [file join $folder netlists]
    file copy [file join $case report.json] [file join $folder report.json]
    file copy $extra [file join $folder figures]
    file copy $front [file join $folder front]
    if {$file ne ""} {
        set path [file join $folder $file]
        if {$map eq "delete"} {
            file delete $path
        } else {
            spit $path [string map $map [slurp $path]]
        }
    }
    set out [file join $folder simulated.txt]
    set rc [catch {exec tclsh $script $folder $out [file join $folder figures] [file join $folder front] 2>@1} output]
    list $rc $output [expr {[file exists $out] ? [slurp $out] : ""}]
}

test simulated-figures {the tt_27 rows, both bounds of each Monte Carlo row and the logs' figures are copied} -body {
    lassign [copy_run whole] rc output text
    list $rc [lrange [split [string trim $text] \n] 1 end]
} -result {0 {{gain_db 59.8} {pm_deg 70.4} {iq_ua 94.9} {vocm_err_mv -2.31} {aux_pm_deg 87.9} {aux_pm_deg 77.1} {gbw_mhz 2.96} {thd_db -90.6} {slew_v_us 2.5} {noise_nv 64.3} {offset_mv -4.12} {offset_mv 4.52} {cmrr_mc_db 35.1} {cmrr_mc_db 89.7} {vddp_v 1.095e+00} {icm_ua 1.97e+01} {aux_dc_db 7.39e+00} {balance_dc_db 6.68e+01} {gain_unloaded_db 6.45e+01} {cmrr_db 7.21e+01} {cm_rejection_db 6.85e+01} {psrr_vdd_db 5.52e+01} {psrr_vss_db 6.03e+01} {vos_mv -1.25e-01} {vocm_err_mv_rc -1.32e+01} {vos_mv_rc -6.70e-02} {cmrr_db_schematic 2.26e+02} {cm_rejection_db_schematic 1.95e+02} {psrr_vdd_db_schematic 2.41e+02} {psrr_vss_db_schematic 2.38e+02} {vos_mv_schematic 2.0e-03} {wiring_ff_xcore_x 5.00} {wiring_ff_xcore_xn 6.50} {wiring_ff_outp 11.50} {wiring_ff_outn 13.50} {wiring_ff_zp 750.00} {wiring_ff_zn 450.00} {wiring_ff_top 500.0} {coupling_ff_kc_amp_core_x_xn 0.00} {coupling_ff_kc_amp_core_x_cxn 0.00} {coupling_ff_kc_amp_core_xn_cxp 0.00} {coupling_ff_kc_amp_core_cxp_cxn 0.00} {coupling_ff_kc_amp_core_x_ngn 0.00} {coupling_ff_kc_amp_core_xn_ngp 0.00} {coupling_ff_kc_amp_core_ngp_ngn 0.00} {coupling_ff_kc_amp_core_zp_zn 0.00} {coupling_ff_kc_amp_x_xn 2.00} {coupling_ff_kc_amp_x_cxn 0.00} {coupling_ff_kc_amp_xn_cxp 0.00} {coupling_ff_kc_amp_cxp_cxn 0.00} {coupling_ff_kc_amp_x_ngn 0.00} {coupling_ff_kc_amp_xn_ngp 0.00} {coupling_ff_kc_amp_ngp_ngn 0.00} {coupling_ff_kc_amp_zp_zn 250.00} {wiring_ff_block 983.0} {side_amp_gain_db_tt_27 59.8} {side_amp_pm_deg_tt_27 70.4} {side_amp_iq_ua_tt_27 94.9} {side_amp_vddp_v_tt_27 1.095e+00} {side_amp_gain_db_ss_0 66.1} {side_amp_pm_deg_ss_0 71.5} {side_amp_iq_ua_ss_0 88.7} {side_amp_vddp_v_ss_0 1.121e+00} {side_amp_gain_db_ff_100 56.2} {side_amp_pm_deg_ff_100 58.1} {side_amp_iq_ua_ff_100 101.5} {side_amp_vddp_v_ff_100 1.012e+00} {side_front_gain_db_tt_27 59.3} {side_front_pm_deg_tt_27 65.0} {side_front_iq_ua_tt_27 105.2} {side_front_vddp_v_tt_27 1.105e+00} {side_front_gain_db_ss_0 59.4} {side_front_pm_deg_ss_0 69.7} {side_front_iq_ua_ss_0 92.1} {side_front_vddp_v_ss_0 1.141e+00} {side_front_gain_db_ff_100 59.1} {side_front_pm_deg_ff_100 59.6} {side_front_iq_ua_ff_100 127.4} {side_front_vddp_v_ff_100 1.010e+00} {side_front_iref_ua_tt_27 4.77e+00} {side_front_iref_ua_ss_0 3.96e+00} {side_front_iref_ua_ff_100 6.47e+00}}}

test simulated-front-row {kc_front's run with no phase margin at ss_0 fails} -body {
    lassign [copy_run front_row front/spec/values.csv {pm_deg,ss_0 pm_deg,ss_27}] rc output
    list $rc [string match "*front*values.csv has no value of pm_deg at ss_0*" $output]
} -result {1 1}

test simulated-front-amp-corner {kc_amp's run with no supply current at ff_100 fails} -body {
    lassign [copy_run amp_corner spec/values.csv {iq_ua,ff_100 iq_ua,ff_27}] rc output
    list $rc [string match "*has no value of iq_ua at ff_100*" $output]
} -result {1 1}

test simulated-front-header {kc_front's values with an unknown header fail} -body {
    lassign [copy_run front_header front/spec/values.csv {row,where nothing,where}] rc output
    list $rc [string match "*values.csv has an unknown header*" $output]
} -result {1 1}

test simulated-front-word {kc_front's value that is no number fails} -body {
    lassign [copy_run front_word front/spec/values.csv {127.4 lots}] rc output
    list $rc [string match "*gives iq_ua the value lots at ff_100*" $output]
} -result {1 1}

test simulated-front-op {kc_front's op log at ff_100 without VDDP fails} -body {
    lassign [copy_run front_op front/spec/op/ff_100/run.log {vddp_v vddp_other}] rc output
    list $rc [string match "*the op log at ff_100 prints no number for vddp_v*" $output]
} -result {1 1}

test simulated-front-iref {a missing iref log at ss_0 fails} -body {
    lassign [copy_run front_iref figures/front/iref/spec/iref/ss_0/run.log delete] rc output
    list $rc [string match "*no file*iref*ss_0*run.log*" $output]
} -result {1 1}

test simulated-front-missing {a missing kc_front run fails} -body {
    lassign [copy_run front_missing front/spec/values.csv delete] rc output
    list $rc [string match "*no file*front*values.csv*" $output]
} -result {1 1}

test simulated-row-missing {a row with no value at tt_27 fails} -body {
    lassign [copy_run row spec/values.csv {"gain_db,tt_27,59.8" "gain_db,tt_0,59.8"}] rc output
    list $rc [string match "*has no value of gain_db at tt_27*" $output]
} -result {1 1}

test simulated-header {an unknown header fails} -body {
    lassign [copy_run header spec/values.csv {row,where nothing,where}] rc output
    list $rc [string match "*unknown header*" $output]
} -result {1 1}

test simulated-word {a value that is no number fails} -body {
    lassign [copy_run word spec/values.csv {iq_ua,tt_27,94.9 iq_ua,tt_27,lots}] rc output
    list $rc [string match "*gives iq_ua the value lots*" $output]
} -result {1 1}

test simulated-log-missing {a missing op log fails} -body {
    lassign [copy_run log spec/op/tt_27/run.log delete] rc output
    list $rc [string match "*no file*run.log*" $output]
} -result {1 1}

test simulated-log-figure {a log that prints no number for a figure fails} -body {
    lassign [copy_run logfigure spec/aux/tt_27/run.log {7.39e+00 none}] rc output
    list $rc [string match "*prints no number for aux_dc_db*" $output]
} -result {1 1}

test simulated-log-stb {a stb log without the loop gain at unity feedback fails} -body {
    lassign [copy_run stb spec/stb/tt_27/run.log {gain_unloaded_db gain_other_db}] rc output
    list $rc [string match "*the stb log at tt_27 prints no number for gain_unloaded_db*" $output]
} -result {1 1}

test simulated-schematic-missing {a missing schematic log fails} -body {
    lassign [copy_run schematic_missing figures/schematic/psrr/spec/psrr/tt_27/run.log delete] rc output
    list $rc [string match "*no file*psrr*run.log*" $output]
} -result {1 1}

# by hand: the block's netlist holds 2 fF from xcore_x to xcore_xn and 250 fF from zn
# to zp, named the other way round; the core's holds no capacitor between such nets
test simulated-rc-missing {a missing op log of the rc extraction fails} -body {
    lassign [copy_run rc_missing figures/rc/op/spec/op_sparse/tt_27/run.log delete] rc output
    list $rc [string match "*no file*rc*op*run.log*" $output]
} -result {1 1}

test simulated-nominal-missing {a missing nominal offset of the extraction fails} -body {
    lassign [copy_run nominal_missing figures/extracted/offset/spec/offset/tt_27/run.log delete] rc output
    list $rc [string match "*no file*extracted*offset*run.log*" $output]
} -result {1 1}

test simulated-imbalance-figure {a cmrr log of the run that prints no number fails} -body {
    lassign [copy_run imbalance spec/cmrr/tt_27/run.log {7.21e+01 none}] rc output
    list $rc [string match "*the cmrr log at tt_27 prints no number for cmrr_db*" $output]
} -result {1 1}

test simulated-netlist-missing {a run with no extracted block fails} -body {
    lassign [copy_run netlist_missing netlists/kc_amp.spice delete] rc output
    list $rc [string match "*no file*kc_amp.spice*" $output]
} -result {1 1}

test simulated-netlist-garbled {a capacitor whose value is no number fails} -body {
    lassign [copy_run netlist_garbled netlists/kc_amp.spice {0.5p lots}] rc output
    list $rc [string match "*a capacitor has the value lots*" $output]
} -result {1 1}

test simulated-netlist-cut {a capacitor line with no value fails} -body {
    lassign [copy_run netlist_cut netlists/kc_amp.spice {"outp outn 1.5f" "outp outn"}] rc output
    list $rc [string match "*capacitor line that is cut*" $output]
} -result {1 1}

test simulated-netlist-net {a block with no capacitor on X fails} -body {
    lassign [copy_run netlist_net netlists/kc_amp.spice {xcore_x xcore_y}] rc output
    list $rc [string match "*no capacitor on xcore_x*" $output]
} -result {1 1}

test simulated-netlist-empty {a child netlist with no capacitor fails} -body {
    lassign [copy_run netlist_empty netlists/kc_amp_rnet.spice {"C0 r s 83e-15" ""}] rc output
    list $rc [string match "*kc_amp_rnet.spice holds no capacitor*" $output]
} -result {1 1}

test simulated-report-differs {a netlist whose sum is 0.2 % off the run's wiring figure fails} -body {
    lassign [copy_run report_differs report.json {"kc_amp.wiring_fF\": 983.0" "kc_amp.wiring_fF\": 985.0"}] rc output
    list $rc [string match "*kc_amp.spice sums to 983.0 fF, the run's kc_amp.wiring_fF is 985.0 fF*" $output]
} -result {1 1}

test simulated-report-inside {a netlist whose sum is 0.05 % off the run's wiring figure passes} -body {
    lassign [copy_run report_inside report.json {"kc_amp.wiring_fF\": 983.0" "kc_amp.wiring_fF\": 983.5"}] rc output
    set rc
} -result 0

test simulated-report-missing {a run with no report.json fails} -body {
    lassign [copy_run report_missing report.json delete] rc output
    list $rc [string match "*no file*report.json*" $output]
} -result {1 1}

test simulated-report-garbled {a report.json that is no JSON fails} -body {
    lassign [copy_run report_garbled report.json [list {"verdict":} {verdict}]] rc output
    list $rc [string match "*report.json of the run cannot be read*" $output]
} -result {1 1}

test simulated-report-figure {a report without a child's wiring figure fails} -body {
    lassign [copy_run report_figure report.json {kc_amp_rnet.wiring_fF kc_amp_other.wiring_fF}] rc output
    list $rc [string match "*report.json has no figure kc_amp_rnet.wiring_fF*" $output]
} -result {1 1}

cleanupTests
