[[corner]]
name = "typ_slowdown"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = -0.05, vnw = 1.25}

[[corner]]
name = "typ_slowdown_more"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = -0.2, vnw = 1.4}
