include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["siemix_balun"]

[[bench]]
name = "mixer_op"
command = "tclsh bench/mixer_op.tcl"

[[spec]]
name = "trim_room_hg"
figure = "conv_hg.code"
min = 1
max = 14
about = "Tuned bank code, high gain"

[[spec]]
name = "s11_lp"
figure = "s11_lp.s11_db"
max = -10
unit = "dB"
stretch = true
