# datasheet test: a cut-down limits file
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 160
unit = "mV"
about = "eye height at the slicer input, long channel and setting, every corner (extracted slicers)"

[[spec]]
name = "vref_step"
figure = "vref.step_mv"
max = 10
unit = "mV"
about = "Vref DAC largest step between adjacent codes (transistors)"

[[spec]]
name = "xtalk_cost"
figure = "model.xtalk_cost_pct"
max = 30
unit = "%"
about = "crosstalk cost of eye height, short channel and setting, worst aggressor pattern (model)"

[[spec]]
name = "timing_margin_stretch"
figure = "model.timing_margin_ui"
min = 0.2
unit = "UI"
about = "timing margin at BER 1e-12, long channel and setting, stretch (model estimate)"
stretch = true

[[spec]]
name = "logic_failures"
figure = "logic.failures"
min = 0
max = 0
unit = "checks"
about = "failed checks in the logic bench"
corners = ["tt"]

[[spec]]
name = "flow_route_violations"
figure = "flow.route_violations"
min = 0
max = 0
about = "violations after detailed routing"
corners = ["tt"]
