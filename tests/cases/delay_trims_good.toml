[tt]
trim1 = 3
trim2 = 4
trim3 = 5
