name = "crossings"

[[corner]]
name = "nfast_pslow_hot"
process = "sf"
temp = 85
