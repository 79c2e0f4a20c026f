kind = "models"
[[block]]
name = "x"
