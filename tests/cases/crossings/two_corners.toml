[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 0.665
temp    = 0
params  = {rscale = 1.15, cscale = 1.10}

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 0.665
temp    = 100
params  = {rscale = 0.85, cscale = 0.90}
