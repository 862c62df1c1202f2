# Limits for the table-writer tests, in the layout of the project's limits
# file: [[spec]] tables among other tables that the writer skips.
kind = "models"

[models]
note = "skipped by the writer"

[[corner]]
name = "tt"
vdd = 1.2

[[spec]]
name = "gain_high"
figure = "mix.gain_hi_db"
min = 4
unit = "dB"
about = "conversion gain, high range"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -20
max = 20              # two-sided
unit = "mV"
samples = 20
statistic = "3sigma"
about = "differential IF DC offset"

[[spec]]
name = "power"
figure = "mix.power_mw"
max = 7.7
unit = "mW"
corners = ["tt"]
reason = "power is stated at typical"
about = "power at typical"

[[spec]]
name = "p1db_low"
figure = "p1db.p1db_dbm"
min = -14
unit = "dBm"
about = "input 1 dB compression, low range"

[[spec]]
name = "nf_ssb"
figure = "noise.nf_ssb_db"
max = 12
unit = "dB"
stretch = true
corners = ["tt"]
about = "noise figure | estimate"
