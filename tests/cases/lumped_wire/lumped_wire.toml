# ------------------------------------------------------------------------------
# lumped_wire.toml    pi3 bench with the drawn wire's lumping or rails
# ------------------------------------------------------------------------------

include = "signoff/swing_link.toml"

[[bench]]
name = "lumped"
deck = "tests/cases/lumped_wire/lumped.sp"
post = "python3 -m misa_swing.post prbs"

[[bench]]
name = "rail"
deck = "tests/cases/lumped_wire/rail.sp"
post = "python3 -m misa_swing.post prbs"
