name = "crossings"

[[corner]]
name = "nfast_pslow_hot"
process = "nominal"
vdd = 4.5
temp = 85
