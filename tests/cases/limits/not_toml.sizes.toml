name = "not_toml"
[[gate]
stage = 1
