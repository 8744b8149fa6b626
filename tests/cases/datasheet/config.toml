# Small configuration for tests/test_datasheet.py
include = "tests/cases/datasheet/limits.toml"
name = "patro"

[library]
cells = ["patro_bias", "patro_fbdiv", "patro_pgood"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "patro_core"
layout = "build/layout/patro_core.gds"
schematic = "build/core/patro_core.spice"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"

[[bench]]
name = "pgood"
deck = "benches/pgood.sp"

[[spec]]
name = "pgood_rise_mismatch"
figure = "pgood.rise_pct"
min = 92
max = 94
unit = "%"
samples = 30
statistic = "3sigma"
about = "Rising power-good threshold with mismatch, mean and 3 sigma, share of 1.2 V"
