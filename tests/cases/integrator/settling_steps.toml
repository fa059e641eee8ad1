# ----------------------------------------------------------------------------
# settling_steps.toml   the settling bench's three steps, for the tests
# ----------------------------------------------------------------------------

include = "signoff/integrator.limits.toml"
name    = "integrator.steps"

[library]
cells     = ["integrator"]
layout    = ""
schematic = "build/xschem/{cell}.spice"

[spice]
init = ["set num_threads=1"]

[[bench]]
name    = "settling"
command = ".venv/bin/python tests/cases/integrator/settling_steps.py"
cell    = "integrator"
