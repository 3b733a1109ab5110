include = "signoff/bauquad.limits.toml"

[[bench]]
name = "ldo_start"
deck = "benches/ldo_start.sp"

[[spec]]
name = "settle"
figure = "ldo_start.settle_us"
max = 2
unit = "us"
about = "regulator settling"

[[spec]]
name = "divide"
figure = "divider.ratio"
min = 6
max = 6
