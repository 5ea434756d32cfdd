# Known case of doc/char_table.py: two local rows and an include of two.
include = "signoff/char_table_limits.toml"

[[bench]]
name = "rtl"
command = "true"
no_corners = "runs once"

[[spec]]
name = "skew"
figure = "chopdrv.skew_ps"
max = 20
unit = "ps"
about = "Skew"

[[spec]]
name = "failures"
figure = "rtl.failures"
max = 0
about = "Failed checks"
