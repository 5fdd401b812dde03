# hot has a negative supply
[[corner]]
name = "hot"
card = "tt"
supply = -0.7
temp = 150
