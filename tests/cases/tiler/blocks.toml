# Block descriptions for the tiler's tests, one per table, on the cells of cells.lef.
# With a pad pitch of 4.8 um a row holds 20 sites; elvane_bias is 10 sites, test_cml 4,
# test_cml_long 19, test_inv 3, test_fill_1 1, test_fill_4 4 and the two-row cells 6. The
# tests move the spine or the cells of some tables to other places.

[full]
design = "test_full"
pad_pitches = 2
margin = 0.84
[[full.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "fill_0", cell = "test_fill_1"},
    {instance = "fill_1", cell = "test_fill_1"},
    {instance = "fill_2", cell = "test_fill_1"},
]
[[full.row]]
flip = true
cells = [
    {instance = "bias_1", cell = "elvane_bias"},
    {instance = "buffer_1", cell = "test_cml"},
    {instance = "inverter_1", cell = "test_inv", site = 17},
]
[[full.pin]]
name = "A"
direction = "input"
edge = "bottom"
layer = "Metal2"
at = "buffer/A"
[[full.pin]]
name = "A_1"
direction = "input"
edge = "top"
layer = "Metal2"
at = "buffer_1/A"

# one site past the end of the row
[over_by_one]
design = "test_over"
pad_pitches = 2
margin = 0.0
[[over_by_one.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "fill_0", cell = "test_fill_4"},
]

[over_by_one_at_site]
design = "test_over"
pad_pitches = 2
margin = 0.0
[[over_by_one_at_site.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "inverter", cell = "test_inv", site = 18},
]

[cml_without_bias]
design = "test_run"
pad_pitches = 2
margin = 0.0
[[cml_without_bias.row]]
flip = false
cells = [
    {instance = "buffer", cell = "test_cml"},
    {instance = "bias", cell = "elvane_bias"},
]

[cml_after_kit_cell]
design = "test_run"
pad_pitches = 2
margin = 0.0
[[cml_after_kit_cell.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "buffer", cell = "test_cml"},
]

# one site of gap between the bias cell and the buffer
[cml_one_site_apart]
design = "test_run"
pad_pitches = 2
margin = 0.0
[[cml_one_site_apart.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml", site = 11},
]

# the second buffer meets the first by abutment, at a site given explicitly
[cml_meets_cml]
design = "test_run"
pad_pitches = 2
margin = 0.0
[[cml_meets_cml.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer_0", cell = "test_cml"},
    {instance = "buffer_1", cell = "test_cml", site = 14},
]

# a second run that starts at its own bias cell after a kit cell
[second_run_with_bias]
design = "test_run"
pad_pitches = 4
margin = 0.0
[[second_run_with_bias.row]]
flip = false
cells = [
    {instance = "bias_0", cell = "elvane_bias"},
    {instance = "buffer_0", cell = "test_cml"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "bias_1", cell = "elvane_bias"},
    {instance = "buffer_1", cell = "test_cml"},
]

[overlap]
design = "test_overlap"
pad_pitches = 2
margin = 0.0
[[overlap.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "inverter", cell = "test_inv", site = 9},
]

[tall_cell]
design = "test_tall"
pad_pitches = 2
margin = 0.0
[[tall_cell.row]]
flip = false
cells = [{instance = "tall", cell = "test_tall"}]

[narrow_cell]
design = "test_narrow"
pad_pitches = 2
margin = 0.0
[[narrow_cell.row]]
flip = false
cells = [{instance = "narrow", cell = "test_narrow"}]

[twice]
design = "test_twice"
pad_pitches = 2
margin = 0.0
[[twice.row]]
flip = false
cells = [
    {instance = "inverter", cell = "test_inv"},
    {instance = "inverter", cell = "test_inv"},
]

# pins that line up with a two-rect pin, given in both orders
[two_rects]
design = "test_pins"
pad_pitches = 2
margin = 0.84
[[two_rects.row]]
flip = false
cells = [
    {instance = "low_first", cell = "test_two_low_first"},
    {instance = "high_first", cell = "test_two_high_first"},
]
[[two_rects.pin]]
name = "LOW_FIRST"
direction = "output"
edge = "bottom"
layer = "Metal2"
at = "low_first/Y"
[[two_rects.pin]]
name = "HIGH_FIRST"
direction = "output"
edge = "bottom"
layer = "Metal2"
at = "high_first/Y"

[pins_on_one_track]
design = "test_pins"
pad_pitches = 2
margin = 0.84
[[pins_on_one_track.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]
[[pins_on_one_track.pin]]
name = "VREF"
direction = "input"
edge = "bottom"
layer = "Metal2"
at = "bias/VREF"
[[pins_on_one_track.pin]]
name = "VREF_AGAIN"
direction = "input"
edge = "bottom"
layer = "Metal2"
at = "bias/VREF"

[pin_at_unknown_instance]
design = "test_pins"
pad_pitches = 2
margin = 0.84
[[pin_at_unknown_instance.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]
[[pin_at_unknown_instance.pin]]
name = "A"
direction = "input"
edge = "bottom"
layer = "Metal2"
at = "buffer/A"

[pin_at_unknown_pin]
design = "test_pins"
pad_pitches = 2
margin = 0.84
[[pin_at_unknown_pin.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]
[[pin_at_unknown_pin.pin]]
name = "A"
direction = "input"
edge = "bottom"
layer = "Metal2"
at = "bias/A"

[unknown_key]
design = "test_keys"
pad_pitches = 2
margin = 0.0
height = 10
[[unknown_key.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]

[no_rows]
design = "test_keys"
pad_pitches = 2
margin = 0.0
row = []

[flip_as_text]
design = "test_keys"
pad_pitches = 2
margin = 0.0
[[flip_as_text.row]]
flip = "yes"
cells = [{instance = "bias", cell = "elvane_bias"}]

[pin_on_side_edge]
design = "test_pins"
pad_pitches = 2
margin = 0.84
[[pin_on_side_edge.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]
[[pin_on_side_edge.pin]]
name = "VREF"
direction = "input"
edge = "left"
layer = "Metal2"
at = "bias/VREF"

# Spine

# one bias cell feeds both rows; the run of row 0 spans 0 to 6.72 um, that of row 1 4.8 to 6.72 um
[spine_lane]
design = "test_spine"
pad_pitches = 2
margin = 0.0
spine = {x = 5.76}
[[spine_lane.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
]
[[spine_lane.row]]
flip = true
cells = [{instance = "buffer_1", cell = "test_cml", site = 10}]

# the Via3 straddles the abutment of the bias cell and the buffer in row 0
[spine_over_abutment]
design = "test_spine"
pad_pitches = 2
margin = 0.0
spine = {x = 4.8}
[[spine_over_abutment.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
]
[[spine_over_abutment.row]]
flip = true
cells = [{instance = "long", cell = "test_cml_long"}]

[spine_on_one_row]
design = "test_spine"
pad_pitches = 2
margin = 0.0
spine = {x = 5.76}
[[spine_on_one_row.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
]

[spine_on_thin_track]
design = "test_spine"
pad_pitches = 2
margin = 0.0
spine = {x = 5.76}
[[spine_on_thin_track.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
]
[[spine_on_thin_track.row]]
flip = true
cells = [{instance = "thin", cell = "test_cml_thin", site = 10}]

# both rows start at their own bias cell, and the spine joins them
[spine_with_two_biases]
design = "test_spine"
pad_pitches = 2
margin = 0.0
spine = {x = 5.76}
[[spine_with_two_biases.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
]
[[spine_with_two_biases.row]]
flip = true
cells = [
    {instance = "bias_1", cell = "elvane_bias"},
    {instance = "buffer_1", cell = "test_cml"},
]

[spine_without_bias]
design = "test_spine"
pad_pitches = 2
margin = 0.0
spine = {x = 5.76}
[[spine_without_bias.row]]
flip = false
cells = [{instance = "buffer", cell = "test_cml", site = 10}]
[[spine_without_bias.row]]
flip = true
cells = [{instance = "buffer_1", cell = "test_cml", site = 10}]

# a second run in row 0, after a kit cell, with no bias cell and away from the spine
[run_off_spine]
design = "test_spine"
pad_pitches = 3
margin = 0.0
spine = {x = 5.76}
[[run_off_spine.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "buffer_2", cell = "test_cml"},
]
[[run_off_spine.row]]
flip = true
cells = [{instance = "buffer_1", cell = "test_cml", site = 10}]

# Two runs of 18 and 14 sites in row 0, each with its own bias cell, in both orders. Row 1
# is one run from 0 to 18.24 um, so that the spine can land on either run of row 0.
[runs_long_first]
design = "test_runs"
pad_pitches = 4
margin = 0.0
spine = {x = 5.76}
[[runs_long_first.row]]
flip = false
cells = [
    {instance = "long_bias", cell = "elvane_bias"},
    {instance = "long_0", cell = "test_cml"},
    {instance = "long_1", cell = "test_cml"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "short_bias", cell = "elvane_bias"},
    {instance = "short_0", cell = "test_cml"},
]
[[runs_long_first.row]]
flip = true
cells = [
    {instance = "row1_0", cell = "test_cml_long"},
    {instance = "row1_1", cell = "test_cml_long"},
]

[runs_short_first]
design = "test_runs"
pad_pitches = 4
margin = 0.0
spine = {x = 5.76}
[[runs_short_first.row]]
flip = false
cells = [
    {instance = "short_bias", cell = "elvane_bias"},
    {instance = "short_0", cell = "test_cml"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "long_bias", cell = "elvane_bias"},
    {instance = "long_0", cell = "test_cml"},
    {instance = "long_1", cell = "test_cml"},
]
[[runs_short_first.row]]
flip = true
cells = [
    {instance = "row1_0", cell = "test_cml_long"},
    {instance = "row1_1", cell = "test_cml_long"},
]

[spine_without_x]
design = "test_keys"
pad_pitches = 2
margin = 0.0
spine = {}
[[spine_without_x.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]

[spine_x_as_text]
design = "test_keys"
pad_pitches = 2
margin = 0.0
spine = {x = "5.76"}
[[spine_x_as_text.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]

[spine_below_zero]
design = "test_keys"
pad_pitches = 2
margin = 0.0
spine = {x = -0.48}
[[spine_below_zero.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]

# Two-row cells

# The two-row cell takes sites 10 to 16 of both rows, from 4.8 to 7.68 um, and the buffers
# of row 1 abut it on either side, so its upper track joins them into one run.
[two_rows]
design = "test_two_rows"
pad_pitches = 2
margin = 0.84
[[two_rows.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "tall", cell = "test_cml_two_rows"},
    {instance = "buffer", cell = "test_cml"},
]
[[two_rows.row]]
flip = true
cells = [
    {instance = "buffer_1", cell = "test_cml", site = 6},
    {instance = "buffer_2", cell = "test_cml", site = 16},
]
[[two_rows.pin]]
name = "A"
direction = "input"
edge = "top"
layer = "Metal2"
at = "tall/A"

# row 1 holds nothing but the two-row cell's upper half
[two_rows_spine]
design = "test_two_rows"
pad_pitches = 2
margin = 0.0
spine = {x = 6.24}
[[two_rows_spine.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "tall", cell = "test_cml_two_rows"},
    {instance = "buffer", cell = "test_cml"},
]
[[two_rows_spine.row]]
flip = true
cells = []

[two_rows_in_last_row]
design = "test_two_rows"
pad_pitches = 2
margin = 0.0
[[two_rows_in_last_row.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]
[[two_rows_in_last_row.row]]
flip = true
cells = [{instance = "inverter", cell = "test_inv"}]
[[two_rows_in_last_row.row]]
flip = false
cells = [
    {instance = "bias_2", cell = "elvane_bias"},
    {instance = "tall", cell = "test_cml_two_rows"},
]

# a second bias cell in row 1 abuts the two-row cell, whose tracks join it to the first
[two_rows_two_biases]
design = "test_two_rows"
pad_pitches = 2
margin = 0.0
[[two_rows_two_biases.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "tall", cell = "test_cml_two_rows"},
    {instance = "buffer", cell = "test_cml"},
]
[[two_rows_two_biases.row]]
flip = true
cells = [{instance = "bias_1", cell = "elvane_bias"}]

# The two-row cell starts no run of row 0 with a bias cell, and the spine lands elsewhere;
# bias_1 in row 1 feeds it through its upper track.
[two_rows_fed_from_above]
design = "test_two_rows"
pad_pitches = 4
margin = 0.0
spine = {x = 1.2}
[[two_rows_fed_from_above.row]]
flip = false
cells = [
    {instance = "bias", cell = "elvane_bias"},
    {instance = "buffer", cell = "test_cml"},
    {instance = "inverter", cell = "test_inv"},
    {instance = "tall", cell = "test_cml_two_rows"},
]
[[two_rows_fed_from_above.row]]
flip = true
cells = [
    {instance = "buffer_1", cell = "test_cml"},
    {instance = "bias_1", cell = "elvane_bias", site = 7},
]

[three_row_cell]
design = "test_tall"
pad_pitches = 2
margin = 0.0
[[three_row_cell.row]]
flip = false
cells = [{instance = "tall", cell = "test_three_rows"}]
[[three_row_cell.row]]
flip = true
cells = []
[[three_row_cell.row]]
flip = false
cells = []

[row_and_half_cell]
design = "test_tall"
pad_pitches = 2
margin = 0.0
[[row_and_half_cell.row]]
flip = false
cells = [{instance = "tall", cell = "test_row_and_half"}]
[[row_and_half_cell.row]]
flip = true
cells = []

[empty_row]
design = "test_rows"
pad_pitches = 2
margin = 0.0
[[empty_row.row]]
flip = false
cells = [{instance = "bias", cell = "elvane_bias"}]
[[empty_row.row]]
flip = true
cells = []
