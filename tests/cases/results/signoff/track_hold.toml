include = "signoff/track_hold.limits.toml"

[[spec]]
name = "boost_top_drop"
figure = "boost.top_drop_mv"
max = 50
unit = "mV"
