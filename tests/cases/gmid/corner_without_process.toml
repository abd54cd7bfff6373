kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "ss_hot"
temp = 85
