include = "signoff/sitbias.toml"
name = "crossings"
