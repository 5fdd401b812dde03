# tt on the ff card keeps the kit's name
[[corner]]
name = "tt"
card = "$PDK_ROOT/asap7/models/ngspice/7nm_FF.pm"
supply = 0.70
temp = 25
