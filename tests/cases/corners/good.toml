# Kit corners, restated kit corners and corners of our own

[[corner]]
name = "tt"

[[corner]]
name = "ff"
card = "ff"
supply = 0.77
temp = 0

[[corner]]
name = "ss"
card = "$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm"
supply = 0.63
temp = 100

[[corner]]
name = "hot"
card = "tt"
supply = 0.70
temp = 150

[[corner]]
name = "ss_cold-1"
card = "$PDK_ROOT/asap7/models/ngspice/7nm_SS.pm"
supply = 0.6
temp = -55
