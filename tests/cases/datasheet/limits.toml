# Small limits file for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27
params = {vdd_lo = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
params = {vdd_lo = 1.08}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 105
res = "bcs"
params = {vdd_lo = 1.32}

[[spec]]
name = "wakeup_time"
figure = "wakeup.wake_us"
max = 2.0
unit = "us"
about = "Enable to output within 2% of final, 1 mA load"

[[spec]]
name = "wakeup_overshoot"
figure = "wakeup.overshoot_pct"
max = 5.0
unit = "%"
about = "Wake-up overshoot above the final output, 1 mA load"

[[spec]]
name = "pgood_rise"
figure = "pgood.rise_pct"
min = 92
max = 94
unit = "%"
about = "Rising power-good threshold, share of 1.2 V"

[[spec]]
name = "model_agreement"
figure = "model.undershoot_err_mv"
max = 25
unit = "mV"
about = "Model minus transistor load-step undershoot, magnitude"

[[spec]]
name = "core_area"
figure = "patro_core.area_um2"
unit = "um2"
stretch = true
about = "Bounding box of the drawn core"
