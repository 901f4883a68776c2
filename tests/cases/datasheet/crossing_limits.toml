[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 2
unit = "MHz"
about = "Bandwidth"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 37
max = 43
unit = "dB"
about = "Crossing gain"
