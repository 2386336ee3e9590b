# ==============================================================================
# limits.toml    rows and corner for the crossings table tests
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27

[[spec]]
name   = "s21"
figure = "sparams.s21_2g_db"
min    = 11.0
max    = 14.0
unit   = "dB"
about  = "S21 at 2 GHz"

[[spec]]
name   = "s22"
figure = "sparams.s22_max_db"
max    = -10.0
unit   = "dB"
about  = "highest S22 from 0.1 to 6 GHz"

[[spec]]
name   = "stability"
figure = "sparams.mu_min"
min    = 1.05
about  = "lowest of mu and mu' from 10 MHz to 40 GHz"

[[spec]]
name   = "noise_figure"
figure = "noise.nf_2g_db"
max    = 5.5
unit   = "dB"
about  = "noise figure at 2 GHz from .noise, 290 K source"

[[spec]]
name    = "p1db"
figure  = "p1db.op1db_dbm"
min     = 5.0
unit    = "dBm"
stretch = true
about   = "output P1dB at 2 GHz, single-tone power sweep"

[[spec]]
name    = "dc_power"
figure  = "bias.pdc_mw"
max     = 95.0
unit    = "mW"
corners = ["tt"]
about   = "DC power, enabled, no RF drive, taken from a transient"
