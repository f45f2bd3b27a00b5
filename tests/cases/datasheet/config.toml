# A made-up configuration for the datasheet script's tests
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "model_read_access"
about = "Read access of the model"
figure = "model.access_ns"
max = 6.0
