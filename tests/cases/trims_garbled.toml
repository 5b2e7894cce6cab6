[tt]
trim1 = 3
trim2 = = 4
