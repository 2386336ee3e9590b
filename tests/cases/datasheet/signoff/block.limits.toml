# Known rows and corners for the datasheet table tests
kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 2.375
temp    = 85

[[spec]]
name   = "gain"
figure = "sparams.s21_2g_db"
min    = 11.0
max    = 14.0
unit   = "dB"
about  = "S21 at 2 GHz"

[[spec]]
name    = "swing"
figure  = "p1db.vce_peak_q1_v"
max     = 1.4
unit    = "V"
stretch = true
about   = "peak Vce of Q1"

[[spec]]
name   = "model_oip3"
figure = "model.oip3_error_db"
max    = 2.0
unit   = "dB"
about  = "model against transistors"
