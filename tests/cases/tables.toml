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

[[spec]]
name = "off_current"
figure = "modes.off_current_ua"
max = 10
unit = "uA"
about = "Supply current in off mode"

[[spec]]
name = "bypass_power"
figure = "modes.bypass_power_mw"
max = 0.2
unit = "mW"
corners = ["tt"]
about = "Supply power in bypass"

[[spec]]
name = "turn_on"
figure = "modes.turn_on_us"
max = 3
unit = "us"
about = "Turn-on time"

[[spec]]
name = "mode_switch_time"
figure = "modes.mode_switch_us"
max = 2
unit = "us"
about = "Mode switch time, the slower way"

[[spec]]
name = "mode_switch_stress"
figure = "mode_stress.stress_v"
max = 1.98
unit = "V"
about = "Stress through the mode changes"

[[spec]]
name = "bypass_s21"
figure = "bypass_sp.s21_min_db"
min = -9
unit = "dB"
about = "S21 in bypass, least"

[[spec]]
name = "bypass_s21_high"
figure = "bypass_sp.s21_max_db"
max = -3
unit = "dB"
about = "S21 in bypass, greatest"

[[spec]]
name = "bypass_s11"
figure = "bypass_sp.s11_max_db"
max = -9
unit = "dB"
about = "S11 in bypass"

[[spec]]
name = "bypass_icp1"
figure = "bypass.icp1_dbm"
min = 0
unit = "dBm"
about = "ICP1 in bypass"

[[spec]]
name = "bypass_iip3"
figure = "bypass.iip3_dbm"
min = 10
unit = "dBm"
about = "IIP3 in bypass"

[[spec]]
name = "bypass_stress"
figure = "bypass.stress_v"
max = 1.98
unit = "V"
about = "Stress in bypass at +10 dBm"
