kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 3
unit = "mV"
samples = 40

[[spec]]
name = "offset_untrimmed"
figure = "trim.offset_raw_mv"
stretch = true
samples = 40
statistic = "sigma"
unit = "mV"
