[tt]
trim1 = 3
trim2 = 4
trim3 = 5
gain1 = 15
gain2 = 15.0
gain3 = true
