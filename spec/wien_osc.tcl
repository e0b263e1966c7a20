# ----------------------------------------------------------------------------
# wien_osc.tcl   design targets of the Wien-bridge oscillator
# ----------------------------------------------------------------------------

kit                      ihp-sg13g2
block                    wien_osc
supply                   1.2

# divider stack
divider.taps             {0.3 0.6 0.9}
divider.design_corner    tt
divider.unit_w           0.15
divider.mult_max         12
divider.lengths          {20 25 30 35 40 45 50 55 60 70 80}
divider.current_corner   ff_hot
divider.current_target   40e-9

# VCM bypass
bypass.vcm_min           100e-12
bypass.mos_w             30
bypass.mos_l             30
bypass.cap_w             30
bypass.cap_l             30

# Wien network
wien.freq                25e3
wien.r                   2e6
wien.rhigh_w             0.5
wien.paper_r             1e6
wien.paper_c             5.99e-12
wien.step_max            0.035
wien.range_min           3.4
wien.fine_bits           4
wien.coarse_bits         3
wien.spare               3
wien.need_corners        {ss_cold ff_hot}
wien.need_samples        8
wien.need_scales         {0.55 1.5}
wien.osc_ratio           {0.85 0.955}
wien.switch_l            0.13
wien.switch_ref_w        1
wien.switch_ratio        0.01

# gain network
gain.design_corner       tt
gain.cv_corners          {ss_cold tt ff_hot ff_hot_low}
gain.candidates          {hvp}
gain.vctrl_steps         12
gain.var_w               10
gain.var_l               10
gain.var_units           2
gain.svar_w              9.74
gain.svar_l              0.8
gain.svar_nx             10
gain.thin_w              10
gain.thin_l              10
gain.thin_corner         ff_hot
gain.cb_ratio            20
gain.target_low          0.93
gain.target_high         1.17
gain.step                0.019
gain.step_limit          0.02
gain.spare               2
gain.bits                5
gain.scan_low            0.6
gain.scan_bits           6
gain.switch_w            0.3
gain.switch_l            0.13
gain.pr_w                0.15
gain.pr_replica_w        0.15
gain.pr_replica_l        2
gain.pr_lengths          {4 6 8 10 15 20 25 30 35 40 45 50 60 80 100 120 150 200 250}
gain.lpf_r               20e6
gain.lpf_tau             40e-6
gain.lpf_w               0.5
gain.vx_w                0.5
gain.pr_ratio            30
gain.pr_margin           1.2
gain.settle_max          1e-3
gain.error_max           20e-3

# gm/ID tables
gmid.lengths             {0.5 1 2 4 8}
gmid.step                0.01

# bias cell
bias.design_corner       tt
bias.core_current        30e-9
bias.k                   4
bias.core_l              4
bias.core_gm_id          25
bias.mirror_l            4
bias.mirror_gm_id        22
bias.rb_w                0.5
bias.pr_w                0.15
bias.pr_l                800
bias.startup_w           0.15
bias.startup_l           2
bias.startup_leak_ratio  4
bias.startup_inv_w       0.15
bias.startup_inv_l       1

# layout
layout.segment_l         200
layout.cmim_side_max     30

# amplifier
amp.tail_current         180e-9
amp.second_current       270e-9
amp.gbw                  1e6
amp.input_l              1
amp.input_gm_id          27
amp.input_area_max       10
amp.load_l               4
amp.load_gm_id           20
amp.rz_gm                2
amp.rz_w                 0.5
amp.headroom_corner      ss_cold
amp.fault_corner         ff_hot
amp.pm_min               45
amp.amplitude            0.3
bias.start_max_mv        5
