kit = "sky130"

[[corner]]
name = "tt"
process = "nominal"
temp = 27
