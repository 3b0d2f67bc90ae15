# A small configuration for the tests of doc/datasheet_tables.py
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 11
unit = "dB"
about = "S21, least in band"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -13
unit = "dBm"
about = "IIP3 of the model"

[[spec]]
name = "power_mismatch"
figure = "tran.power_mw"
max = 12
unit = "mW"
samples = 3
about = "Supply power under mismatch"

[[spec]]
name = "ripple"
figure = "sp.ripple_db"
max = 1
unit = "dB"
stretch = true
corners = ["tt"]
about = "S21 ripple, typical"
