[[corner]]
name = "typ_nominal"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = 0.0, vnw = 1.2}
