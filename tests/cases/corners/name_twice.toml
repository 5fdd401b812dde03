# hot is listed twice
[[corner]]
name = "hot"
card = "tt"
supply = 0.70
temp = 150

[[corner]]
name = "hot"
card = "ss"
supply = 0.63
temp = 150
