[tt]
trim1 = 3
trim2 = 9
trim3 = 2
