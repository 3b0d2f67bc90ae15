# One of each layout primitive, extracted and checked alone
include = "signoff/common/leaf.toml"

[library]
cells = ["primitives"]
layout = "build/test/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
