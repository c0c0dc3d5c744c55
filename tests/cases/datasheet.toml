include = "tests/cases/datasheet.limits.toml"

[[spec]]
name = "band_span"
figure = "ring.span_ratio"
min = 1.0
at = {temp = [-40, 125]}

[[spec]]
name = "logic_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"

[[spec]]
name = "divider_margin"
figure = "ring.div_margin"
min = 1.0
