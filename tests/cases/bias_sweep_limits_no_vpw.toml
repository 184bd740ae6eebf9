[[corner]]
name = "typ_nominal"
process = "tt"
vdd = 1.2
temp = 25
params = {vnw = 1.2}
