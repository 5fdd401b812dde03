# the second corner has no name
[[corner]]
name = "tt"

[[corner]]
card = "tt"
supply = 0.70
temp = 150
