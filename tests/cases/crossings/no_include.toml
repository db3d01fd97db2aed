[[bench]]
name = "vco"
command = "PYTHONPATH=. python3 bench/vco.py"
