include = "tests/cases/datasheet/limits.toml"
name = "virefbyte"

[library]
cells = ["drv_leg", "vref_dac", "sampler"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "sampler"
layout = "build/gds/sampler.gds"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"
cell = ["drv_leg", "vref_dac", "sampler"]

[[bench]]
name = "vref"
command = "python3 benches/vref.py"
cell = ["vref_dac"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["drv_leg", "sampler"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "register-level run"

[[spec]]
name = "slicer_offset_fall"
figure = "offset.offset_fall_mv"
min = -35
max = 35
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["tt", "ss", "ff"]
about = "fall slicer input offset (transistors)"

[[bench]]
name = "offset"
command = "python3 benches/offset.py"
cell = ["sampler"]
