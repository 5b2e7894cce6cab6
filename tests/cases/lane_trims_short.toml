[tt]
trim1 = 3
trim2 = 4
trim3 = 2

[ss]
trim1 = 5
trim2 = 5
