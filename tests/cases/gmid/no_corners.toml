kind = "models"
kit = "sky130"
