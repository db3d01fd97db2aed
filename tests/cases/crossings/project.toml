include = "tests/cases/crossings/limits.toml"

[library]
cells = ["bias", "vco"]
schematic = "analog/{cell}.sp"

[[bench]]
name = "vco"
command = "PYTHONPATH=. python3 bench/vco.py"
cell = ["vco", "bias"]
minutes = 60

[[spec]]
name = "vco_vmid_high"
figure = "vco.fvmid_high_ghz"
min = 8.0

[[fault]]
name = "planted"
patch = "tests/faults/none.patch"
fails = "spec:vco_low"
