# Small configuration for the datasheet tests
include = "datasheet_limits.toml"

[[cell]]
name = "core"
schematic = ["core.sp"]
extracted = "core_extracted.spice"

[[bench]]
name = "osc"
command = "python3 osc.py"
cell = ["core", "dac"]

[[bench]]
name = "quad"
command = "python3 quad.py"
cell = ["core", "dac", "converter"]

[[bench]]
name = "div"
command = "python3 div.py"
cell = ["core", "divider"]

[[bench]]
name = "amp"
command = "python3 amp.py"
cell = "amplifier"

[[bench]]
name = "model"
command = "python3 model.py"
cell = ["core"]
