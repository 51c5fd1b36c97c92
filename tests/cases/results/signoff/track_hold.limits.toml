[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_dbc"
min = 64
unit = "dBc"

[[spec]]
name = "model_agreement"
figure = "model.agreement_db"
max = 2
unit = "dB"

[[spec]]
name = "sampled_noise"
figure = "noise.estimate_uv"
max = 200
stretch = true
unit = "uV"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 4
samples = 30
statistic = "3sigma"
corners = ["tt"]
unit = "mV"
