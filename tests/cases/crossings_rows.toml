# ----------------------------------------------------------------------------
# crossings_rows.toml  two crossings and an own row for crossings.test
# ----------------------------------------------------------------------------

include = "tests/cases/crossings_limits.toml"
name    = "crossings_case"

[models]
no_liberty = "a test configuration with no logic"

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "low"

[library]
cells     = ["gb_gm", "gb_casc"]
schematic = "ip/{cell}.spice"
bench     = "ac"
reason    = "an analog block with no logic"

[[bench]]
name = "ac"
deck = "bench/ac.sp"
post = "tclsh meas/post_ac.tcl"

[[bench]]
name = "noise"
deck = "bench/noise.sp"
post = "tclsh meas/post_noise.tcl"

[[spec]]
name   = "gain_step"
figure = "ac.gain_step_db"
min    = 6
max    = 10
unit   = "dB"
about  = "High-gain less high-linearity gain"
