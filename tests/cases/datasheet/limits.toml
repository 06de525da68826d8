kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "low_only"
figure = "secprot.rser_ohm"
min = 50
unit = "ohm"

[[spec]]
name = "stretch_row"
figure = "secprot.cpad_ff"
max = 20
unit = "fF"
stretch = true

[[spec]]
name = "binding_row"
figure = "secprot.cpad_ff"
max = 100
unit = "fF"

[[spec]]
name = "other_bench"
figure = "bias.itail_ua"
min = 160
max = 240
unit = "uA"
