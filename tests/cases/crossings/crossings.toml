# Two crossings and five rows, one of them a stretch row and one not run.
[[corner]]
name = "cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "charge_gain"
figure = "gain.gain_mv_fc"
min = 15
max = 25
unit = "mV/fC"
about = "Charge gain"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 1000
unit = "e-"
about = "ENC"

[[spec]]
name = "enc_stretch"
figure = "noise.enc_e"
max = 700
stretch = true
unit = "e-"
about = "ENC stretch"

[[spec]]
name = "hits"
figure = "channel.hits"
min = 1
max = 1
about = "One hit"

[[spec]]
name = "supply_rejection"
figure = "psrr.psrr_db"
min = 30
unit = "dB"
about = "Supply rejection"
