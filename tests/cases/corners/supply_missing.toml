# hot gives no supply
[[corner]]
name = "tt"

[[corner]]
name = "hot"
card = "tt"
temp = 150
