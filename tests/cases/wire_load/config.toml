include = "tests/cases/wire_load/limits.toml"

[[spec]]
name = "vco_vmid_low"
figure = "vco.fvmid_low_ghz"
max = 6.5
unit = "GHz"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "power is stated at the typical corner"
