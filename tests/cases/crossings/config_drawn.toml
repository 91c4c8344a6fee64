include = "tests/cases/crossings/config.toml"

[[cell]]
name = "sampler"
layout = "build/layout/sampler.gds"
