kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "s21_avg"
figure = "sp.s21_avg_db"
min = 7
unit = "dB"
about = "mean of S21 in dB on the 3.1 to 10.6 GHz grid"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
unit = "dB"
about = "highest S11 on the 3.1 to 10.6 GHz grid"

[[spec]]
name = "mu"
figure = "sp.mu_min"
min = 1.0
about = "lowest Edwards-Sinsky mu from 0.1 to 30 GHz"

[[spec]]
name = "op1db"
figure = "tone.op1db_dbm"
min = 4
unit = "dBm"
about = "output 1 dB compression point at 6.5 GHz"

[[spec]]
name = "pae"
figure = "tone.pae_pct"
min = 3
stretch = true
unit = "%"
about = "power-added efficiency at the output 1 dB compression point, 6.5 GHz"
