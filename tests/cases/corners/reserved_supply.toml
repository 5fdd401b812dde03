# tt at a higher supply keeps the kit's name
[[corner]]
name = "tt"
card = "tt"
supply = 0.75
temp = 25
