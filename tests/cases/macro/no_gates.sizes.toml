name = "kumo_dec4x16"
gate = []
