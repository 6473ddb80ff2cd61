[[spec]]
name   = "gain"
figure = "chain.gain_db"
min    = 57
max    = 63
unit   = "dB"

[[spec]]
name    = "offset"
figure  = "offset.residual_uv"
max     = 3
unit    = "uV"
samples = 2
