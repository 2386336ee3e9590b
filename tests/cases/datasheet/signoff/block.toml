include = "signoff/block.limits.toml"

[[spec]]
name    = "gain_mismatch"
figure  = "sparams.s21_2g_db"
min     = 11.0
unit    = "dB"
samples = 3
corners = ["tt"]
about   = "S21 in each of 3 samples"

[[spec]]
name      = "spread"
figure    = "bias.ic_out_ma"
samples   = 3
statistic = "sigma/mean"
corners   = ["tt"]
about     = "spread of the output current"
