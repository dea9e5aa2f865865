include = "tests/cases/yield/limits.toml"

[[spec]]
name = "gain_sampled"
figure = "mixer.gain_db"
min = 6
unit = "dB"
samples = 3
