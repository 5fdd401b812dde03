# hot names a kit corner the kit does not have
[[corner]]
name = "hot"
card = "nokit"
supply = 0.70
temp = 150
