[tt]
trim1 = 3
trim2 = 8
trim3 = 5
gain1 = 15
gain2 = 15
gain3 = 15
