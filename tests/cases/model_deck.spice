* Title of a model deck
.include spice/boomr_channel.spice
.include /absolute/harness.spice
VDD vdd 0 {vdd}
.end
