[tt]
trim1 = 3
trim2 = 8
trim3 = 1
