include = "crossings/sitbias.toml"

[[spec]]
name = "gain_wide"
figure = "dc.gain"
min = "7.9"
