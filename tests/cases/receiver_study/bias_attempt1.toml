# ------------------------------------------------------------------------------
# bias_attempt1.toml    bias attempt 1, 67-device stack at three times the current
# ------------------------------------------------------------------------------
# Widths and lengths in um. A device of width w and ng fingers has fingers of
# w / ng each.

[source]
chosen_by = "receiver study, bias section: bias attempt 1, 67-device stack at three times the current"

# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

[driver]
topology = "grd_kick"
l        = 0.13

[driver.pre1]
wn   = 3.0
wp   = 6.0
ng_n = 1
ng_p = 2

[driver.window]
wn = 0.3
wp = 0.6

[driver.delay]
l = 0.5

[driver.gate]
wn = 4.0
wp = 4.0

[driver.kick]
wp   = 16.0
ng_p = 4

[driver.nor]
wn = 1.0
wp = 2.0

[driver.clamp]
wn   = 20.0
ng_n = 4

[driver.switch]
wn   = 16.0
ng_n = 2

[driver.pull]
wn   = 20.0
ng_n = 4

[driver.keeper]
wp = 0.15
l  = 15.0
ws = 0.5

[driver.hold]
wn = 0.15
l  = 0.13

# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

[receiver]
topology = "armed"
l        = 0.13

[receiver.source]
wp   = 0.45
ng_p = 3
l    = 15.0

[receiver.replica]
wn    = 0.15
ln    = 0.13
count = 67

[receiver.decap]
w     = 8.0
l     = 8.0
count = 1

[receiver.set]
wn   = 16.0
ng_n = 8

[receiver.reset]
wn   = 12.0
ng_n = 6

[receiver.weak]
wp = 0.15
l  = 2.0

[receiver.tap]
wn = 0.15
wp = 0.3

[receiver.window]
wn = 0.3
wp = 0.6
l  = 0.5

[receiver.restore]
wp = 2.0

[receiver.invert]
wn = 0.3
wp = 3.0

[receiver.hold]
wn = 0.3
wp = 0.3

[receiver.rise]
wp   = 8.0
ng_p = 2

[receiver.fall]
wn   = 4.0
ng_n = 1

# ------------------------------------------------------------------------------
# Wire
# ------------------------------------------------------------------------------

[wire]
metal           = "Metal3"
width_um        = 0.5
spacing_um      = 1.0
length_um       = 2000.0
end_um          = 6.0
shield_width_um = 1.0
