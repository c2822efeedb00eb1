include = "tests/cases/sheet_limits.toml"

[[spec]]
name = "gm_wake_settling"
figure = "wake_gm.release_error_pct"
max = 2
unit = "%"
about = "Gm cell's nodes at release, within 2% of their final values"
