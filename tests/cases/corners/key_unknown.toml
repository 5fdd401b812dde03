# hot gives its supply under another key
[[corner]]
name = "hot"
card = "tt"
voltage = 0.70
temp = 150
