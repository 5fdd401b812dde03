# hot gives its temperature as a word
[[corner]]
name = "hot"
card = "tt"
supply = 0.70
temp = "hot"
