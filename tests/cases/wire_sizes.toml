# ------------------------------------------------------------------------------
# wire_sizes.toml    wire of the hand check for the wire tests
# ------------------------------------------------------------------------------

[wire]
metal      = "Metal3"
width_um   = 0.5
spacing_um = 0.5
length_um  = 2000
end_um     = 0
