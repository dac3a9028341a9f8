kind = "analog"

[[corner]]
name = "tt"

[library]
cells = ["sampler"]
schematic = "circuits/{cell}.spice"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "decision"
deck = "benches/decision.sp"

[[spec]]
name = "clk_to_q"
figure = "decision.clk_to_q_ps"
max = 550
unit = "ps"
about = "strobe edge to q_rise and q_fall (extracted)"
