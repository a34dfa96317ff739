# Hand-made configuration for the corner table tests
[[spec]]
name   = "gain_high"
figure = "sp.gain_high_db"
min    = 15
unit   = "dB"
about  = "differential voltage gain at 2.45 GHz, high range"

[[spec]]
name    = "function_typ"
figure  = "function.gain_high_db"
min     = 15
unit    = "dB"
about   = "whole circuit from power-up, high range"

[[spec]]
name   = "function"
figure = "function.gain_high_db"
min    = 15
unit   = "dB"
about  = "whole circuit from power-up, high range"

[[spec]]
name   = "sdd11_high_pad"
figure = "sp.sdd11_high_db"
max    = -9
unit   = "dB"
about  = "worst Sdd11, high range, pad range"

[[spec]]
name   = "nf_high"
figure = "noise.nf_high_db"
max    = 4.5
unit   = "dB"
about  = "noise figure at 2.45 GHz, high range"

[[spec]]
name   = "delta_high"
figure = "sp.delta_max_high"
max    = 1
about  = "largest |delta|, 0.1 to 10 GHz, high range"
