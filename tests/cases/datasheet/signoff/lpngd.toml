# Sign-off of the datasheet fixture
include = ["signoff/lpngd.limits.toml", "signoff/stage.toml"]

[vars]
target = "reference"
target_file = "targets/reference.tcl"
