# datasheet table case limits

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"

[[spec]]
name = "decision_time"
figure = "delay.decision_time_ns"
max = 3
unit = "ns"
about = "decision time at 1 mV"

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
min = 66
unit = "dB"
about = "sampler SFDR"

[[spec]]
name = "offset_drift"
figure = "offset.offset_change_mv"
max = 1
unit = "mV"
samples = 2
corners = ["tt", "ff_hot"]
about = "offset change, worst sample"

[[spec]]
name = "noise"
figure = "delay.noise_mv"
max = 0.3
unit = "mV rms"
stretch = true
about = "input noise"

[[spec]]
name = "dnl_sigma"
figure = "sfdr.dnl_lsb"
max = 0.3
unit = "LSB"
samples = 30
statistic = "sigma"
about = "MSB DNL"

[[spec]]
name = "model_sndr"
figure = "model_sndr.sndr_db"
min = 56
unit = "dB"
about = "model SNDR"

[[spec]]
name = "power_fast"
figure = "power.fast_mw"
max = 0.6
unit = "mW"
corners = ["tt"]
about = "fast-mode power"

[[spec]]
name = "logic_bench_failures"
figure = "logic_bench.failures"
max = 0
corners = ["tt"]
about = "logic bench failures"
