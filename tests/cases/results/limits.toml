kind = "models"

[[spec]]
name = "gain"
figure = "ac.zt_kohm"
min = 80
max = 125
unit = "kOhm"
about = "midband gain"

[[corner]]
name = "tt"

[[corner]]
name = "ff_hot"
