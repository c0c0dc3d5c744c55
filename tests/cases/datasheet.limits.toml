# Small limits file for the datasheet table's tests
kind = "models"
kit = "asap7"

[[spec]]
name = "range_low"
figure = "ring.fmin_ghz"
max = 3.5
unit = "GHz"
at = {temp = [-40, 125]}

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 3.0
unit = "us"

[[spec]]
name = "jitter"
figure = "jitter.rj_ps"
max = 4
unit = "ps"

[[spec]]
name = "ref_spur"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
