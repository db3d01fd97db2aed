kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {cwire = "0.15f"}

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125
params = {cwire = "0.15f"}

[[spec]]
name = "vco_high"
figure = "vco.fmax_ghz"
min = 8.0
unit = "GHz"

[[spec]]
name = "bandwidth_high"
figure = "model.bw_max_mhz"
max = 13
unit = "MHz"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 4.0
unit = "ps"

[[spec]]
name = "quad_spacing"
figure = "quad.spacing_err_deg"
max = 3.0
unit = "deg"

[[spec]]
name = "spur"
figure = "pfdcp.spur_dbc"
max = -35
unit = "dBc"
stretch = true
