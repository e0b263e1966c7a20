# a small table in the form of the specification's
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85
res     = "bcs"
cap     = "bcs"

[[spec]
name    = "tap_voltage"
figure  = "ref.tap_v"
min     = 0.27
max     = 0.33
at      = {vdd = 1.2}
corners = ["tt", "ff_hot"]   # a trailing comment

[[spec]
name   = "reference_current"
figure = "ref.i_ref_na"
max    = 50
