[[corner]]
name = "typ_slowdown"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = -0.05, vnw = 1.25}

[[corner]]
name = "typ_speedup"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = 0.3, vnw = 0.9}

[[corner]]
name = "typ_nominal"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = 0.0, vnw = 1.2}
