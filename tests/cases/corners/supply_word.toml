# hot gives its supply as a word
[[corner]]
name = "hot"
card = "tt"
supply = "high"
temp = 150
