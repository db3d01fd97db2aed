kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = "0.15f", avt_mv_um = 1.2, mismatch_seeds = 20}

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.15, cscale = 1.10, cwire = "0.15f", avt_mv_um = 1.2, mismatch_seeds = 20}

[[corner]]
name = "fast"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.85, cscale = 0.90, cwire = "0.30f", avt_mv_um = 1.2, mismatch_seeds = 20}

[[spec]]
name = "vco_low"
figure = "vco.fmin_ghz"
max = 6.5
about = "a \"quoted\" word"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
corners = ["tt"]
reason = "typical only"
