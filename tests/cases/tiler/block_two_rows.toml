# a two-row cell whose upper half is all that row 1 holds
design = "test_two_rows"
pad_pitches = 2
margin = 0.0

[[row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "tall", cell = "test_cml_two_rows"},
]

[[row]]
flip = true
cells = []
