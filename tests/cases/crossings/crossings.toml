include = "signoff/lumen.toml"

[[corner]]
name = "corner_a"
process = "ff"
vdd = 1.7
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "corner_b"
process = "sf"
vdd = 1.8
temp = 27
