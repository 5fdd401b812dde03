# hot has a space and a dot in its name
[[corner]]
name = "hot 0.7"
card = "tt"
supply = 0.70
temp = 150
