[cell]
height = 3.36
[site
name = "ChirbSite"
