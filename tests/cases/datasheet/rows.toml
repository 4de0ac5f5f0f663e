kind = "models"

[[spec]]
name = "gain"
figure = "channel.amp_err_pct"
min = -5
max = 5
unit = "%"
about = "amplitude error"

[[spec]]
name = "gain_stretch"
figure = "channel.amp_err_pct"
max = 1
unit = "%"
stretch = true

[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
max = 0.5
unit = "LSB"
about = "largest |INL|"
samples = 2

[[spec]]
name = "charge"
figure = "model.charge_err_pct"
min = -3
max = 3
unit = "%"
