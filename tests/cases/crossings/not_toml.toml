include = "signoff/sitbias.toml"

[[corner]
name = "nfast_pslow_hot"
