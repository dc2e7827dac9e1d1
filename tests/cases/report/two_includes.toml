include = ["tests/cases/report/config.toml", "tests/cases/report/corners.toml"]
