kind = "models"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "anything"
