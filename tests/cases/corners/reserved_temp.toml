# ff at another temperature keeps the kit's name
[[corner]]
name = "tt"

[[corner]]
name = "ff"
temp = 125
