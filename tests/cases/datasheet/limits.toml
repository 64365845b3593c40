# Two rows of a made-up configuration, for tests/test_datasheet_tables.py
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "range_high"
figure = "ring.fmax_mhz"
min = 600
unit = "MHz"
about = "Highest frequency of band 0"

[[spec]]
name = "duty"
figure = "duty.error_pct"
max = 1.5
unit = "%"
about = "Duty-cycle error after trim"
