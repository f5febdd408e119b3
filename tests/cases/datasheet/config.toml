include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["sar_bootstrap_switch", "sar_cdac", "sar_comparator", "sar_bottom_driver_1"]
schematic = "tests/cases/datasheet/spice/{cell}.spice"

[[cell]]
name = "sar_bootstrap_switch"
layout = "build/layout/sar_bootstrap_switch.gds"

[[cell]]
name = "sar_comparator"
layout = "build/layout/sar_comparator.gds"

[[bench]]
name = "delay"
deck = "tests/cases/datasheet/benches/delay.sp"

[[bench]]
name = "sfdr"
deck = "tests/cases/datasheet/benches/sfdr.sp"

[[bench]]
name = "dc_levels_fast"
deck = "tests/cases/datasheet/benches/converter.sp"

[[bench]]
name = "dc_levels_slow"
deck = "tests/cases/datasheet/benches/converter.sp"

[[bench]]
name = "offset"
command = "python3 offset.py"
cell = "sar_comparator"

[[bench]]
name = "power"
command = "python3 power.py"
cell = ["sar_bootstrap_switch", "sar_cdac", "sar_comparator", "sar_bottom_driver_1"]

[[bench]]
name = "logic_bench"
command = "sh logic_bench.sh"
no_corners = "a logic simulation"
