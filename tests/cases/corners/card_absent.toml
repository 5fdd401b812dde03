# hot names a card file that is not there
[[corner]]
name = "hot"
card = "models/nokit.pm"
supply = 0.70
temp = 150
