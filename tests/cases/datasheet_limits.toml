kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "gain_hg"
figure = "conv_hg.gain_db"
min = 18
unit = "dB"
about = "High-gain conversion gain"
