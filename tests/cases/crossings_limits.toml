# ----------------------------------------------------------------------------
# crossings_limits.toml  rows of the crossings.test configuration
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "gain_hg"
figure = "ac.gain_hg_db"
min    = 11
unit   = "dB"
about  = "High-gain voltage gain at 2.45 GHz"

[[spec]]
name   = "s11_hl"
figure = "ac.s11_hl_db"
max    = -6
unit   = "dB"
about  = "High-linearity S11, worst over 2.4 to 2.5 GHz"

# left out of a run with no samples
[[spec]]
name    = "gain_hg_mismatch"
figure  = "ac.gain_hg_db"
min     = 11
unit    = "dB"
samples = 20
about   = "High-gain gain over 20 mismatch samples"

[[spec]]
name    = "nf_hg_tt"
figure  = "noise.nf_hg_db"
max     = 5
unit    = "dB"
corners = ["tt"]
reason  = "a row bound to the typical corner"
about   = "High-gain noise figure at typical"
