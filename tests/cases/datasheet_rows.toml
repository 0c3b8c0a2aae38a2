# rows for the datasheet generator's test
[[spec]]
name = "loop_gain"
figure = "loop.loop_gain_db"
min = 60
unit = "dB"

[[spec]]
name = "dac_alpha"
figure = "dac.alpha_pct"
min = -1
max = 1
unit = "%"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 58
unit = "dB"
