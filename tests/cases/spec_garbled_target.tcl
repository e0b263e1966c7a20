# ----------------------------------------------------------------------------
# spec_garbled_target.tcl   test input: garbled target case of the design targets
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
divider.current_target   40n-9

# VCM bypass
bypass.vcm_min           100e-12
bypass.mos_w             30
bypass.mos_l             30
bypass.cap_w             30
bypass.cap_l             30
