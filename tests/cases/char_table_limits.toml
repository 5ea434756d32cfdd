# Known case of doc/char_table.py: the included rows.
[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 25.5
max = 26.5
unit = "dB"
about = "Gain"

[[spec]]
name = "noise"
figure = "model.noise_nv"
max = 30
unit = "nV/rtHz"
about = "Noise"
