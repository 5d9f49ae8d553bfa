kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20

[[spec]]
name = "access_time"
figure = "read_access.access_time"
max = 5
unit = "ns"

[[spec]]
name = "bitline_split"
figure = "read_access.bitline_split"
min = 150
unit = "mV"

[[spec]]
name = "sa_offset_sigma"
figure = "sa_offset.offset"
max = 10
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "read_snm"
figure = "cell_snm.read_snm"
min = 50
unit = "mV"
at = {temp = [-20, 85]}

[[spec]]
name = "model_access_agreement"
figure = "model.access_error_pct"
max = 15
unit = "%"

[[goal]]
figure = "sense_margin_sigmas"
value = "spec.bitline_split / spec.sa_offset_sigma"
min = 6
