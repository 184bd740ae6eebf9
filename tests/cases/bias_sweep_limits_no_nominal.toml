[[corner]]
name = "typ_nominal"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = 0.1, vnw = 1.1}

[[corner]]
name = "typ_speedup"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = 0.3, vnw = 0.9}
