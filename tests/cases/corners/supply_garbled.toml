# hot has a garbled supply
[[corner]]
name = "hot"
card = "tt"
supply = 0.7.0
temp = 150
