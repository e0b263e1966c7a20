# ----------------------------------------------------------------------------
# spec.tcl   reader of the design targets
# ----------------------------------------------------------------------------

package provide alosize::spec 1.0

namespace eval spec {
    variable kits {ihp-sg13g2}

    # key, kind and, for lists, the count of items
    variable keys {
        kit                     word    1
        block                   word    1
        supply                  double  1
        divider.taps            double  3
        divider.design_corner   word    1
        divider.unit_w          double  1
        divider.mult_max        integer 1
        divider.lengths         double  *
        divider.current_corner  word    1
        divider.current_target  double  1
        bypass.vcm_min          double  1
        bypass.mos_w            double  1
        bypass.mos_l            double  1
        bypass.cap_w            double  1
        bypass.cap_l            double  1
        wien.freq               double  1
        wien.r                  double  1
        wien.rhigh_w            double  1
        wien.paper_r            double  1
        wien.paper_c            double  1
        wien.step_max           double  1
        wien.range_min          double  1
        wien.fine_bits          integer 1
        wien.coarse_bits        integer 1
        wien.spare              integer 1
        wien.need_corners       word    *
        wien.need_samples       integer 1
        wien.need_scales        double  2
        wien.osc_ratio          double  2
        wien.switch_l           double  1
        wien.switch_ref_w       double  1
        wien.switch_ratio       double  1
        gain.design_corner      word    1
        gain.cv_corners         word    *
        gain.candidates         word    *
        gain.vctrl_steps        integer 1
        gain.var_w              double  1
        gain.var_l              double  1
        gain.var_units          integer 1
        gain.svar_w             double  1
        gain.svar_l             double  1
        gain.svar_nx            integer 1
        gain.thin_w             double  1
        gain.thin_l             double  1
        gain.thin_corner        word    1
        gain.cb_ratio           double  1
        gain.target_low         double  1
        gain.target_high        double  1
        gain.step               double  1
        gain.step_limit         double  1
        gain.spare              integer 1
        gain.bits               integer 1
        gain.scan_low           double  1
        gain.scan_bits          integer 1
        gain.switch_w           double  1
        gain.switch_l           double  1
        gain.pr_w               double  1
        gain.pr_replica_w       double  1
        gain.pr_replica_l       double  1
        gain.pr_lengths         double  *
        gain.lpf_r              double  1
        gain.lpf_tau            double  1
        gain.lpf_w              double  1
        gain.pr_ratio           double  1
        gain.vx_w               double  1
        gain.pr_margin          double  1
        gain.settle_max         double  1
        gain.error_max          double  1
        gmid.lengths            double  *
        gmid.step               double  1
        bias.design_corner      word    1
        bias.core_current       double  1
        bias.k                  integer 1
        bias.core_l             double  1
        bias.core_gm_id         double  1
        bias.mirror_l           double  1
        bias.mirror_gm_id       double  1
        bias.rb_w               double  1
        bias.pr_w               double  1
        bias.pr_l               double  1
        bias.startup_w          double  1
        bias.startup_l          double  1
        bias.startup_leak_ratio double  1
        bias.startup_inv_w      double  1
        bias.startup_inv_l      double  1
        amp.tail_current        double  1
        amp.second_current      double  1
        amp.gbw                 double  1
        amp.input_l             double  1
        amp.input_gm_id         double  1
        amp.input_area_max      double  1
        amp.load_l              double  1
        amp.load_gm_id          double  1
        amp.rz_gm               double  1
        amp.rz_w                double  1
        amp.headroom_corner     word    1
        amp.fault_corner        word    1
        amp.pm_min              double  1
        amp.amplitude           double  1
        bias.start_max_mv       double  1
        layout.segment_l        double  1
        layout.cmim_side_max    double  1
    }
}

# ============================================================================
# Reading
# ============================================================================

proc spec::read {path} {
    if {![file readable $path]} {
        error "spec: no specification at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# The file is a dict of key and value, one pair a line, with whole-line
# comments. Every key is known, present once and of its kind.
proc spec::parse {text {source spec}} {
    variable keys
    set body {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*#} $line]} {
            continue
        }
        append body $line "\n"
    }
    if {[catch {dict size $body} count] || [llength $body] % 2} {
        error "spec: $source is not a list of key and value pairs"
    }

    set known [dict create]
    foreach {key kind count} $keys {
        dict set known $key [list $kind $count]
    }
    set spec [dict create]
    foreach {key value} $body {
        if {![dict exists $known $key]} {
            error "spec: $source has an unknown key $key"
        }
        if {[dict exists $spec $key]} {
            error "spec: $source gives key $key twice"
        }
        dict set spec $key $value
    }
    foreach {key kind count} $keys {
        if {![dict exists $spec $key]} {
            error "spec: $source has no key $key"
        }
        check_value $source $key $kind $count [dict get $spec $key]
    }
    check_kit [dict get $spec kit]
    return $spec
}

proc spec::check_value {source key kind count value} {
    if {$count ne "*" && [llength $value] != $count} {
        error "spec: $source key $key needs $count value(s), not '$value'"
    }
    if {[llength $value] == 0} {
        error "spec: $source key $key is empty"
    }
    foreach item $value {
        switch $kind {
            double  { set good [string is double -strict $item] }
            integer { set good [string is integer -strict $item] }
            word    { set good [regexp {^[A-Za-z][\w.-]*$} $item] }
        }
        if {!$good} {
            error "spec: $source key $key has a garbled value '$value'"
        }
    }
}

# ============================================================================
# Kit
# ============================================================================

proc spec::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        error "spec: kit $kit is not supported (alosize knows [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "spec: PDK_ROOT is not set, so kit $kit can't be found"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "spec: kit $kit is not installed under $::env(PDK_ROOT)"
    }
}
