# A small configuration for the report tests
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "conv_gain"
figure = "chain.gain_db"
min = 18.0
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "image_rejection"
figure = "irr.irr_db"
min = 30.0
unit = "dB"
samples = 3
about = "Image rejection"

[[spec]]
name = "bias_startup"
figure = "bias.startup_us"
max = 5.0
unit = "us"
about = "Bias start-up"
