[tt]
trim1 = 3
trim2 = 4
trim3 = 5
gain1 = 15
gain3 = 15
