# hot has no supply voltage
[[corner]]
name = "hot"
card = "tt"
supply = 0
temp = 150
