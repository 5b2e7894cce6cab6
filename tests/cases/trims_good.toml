[tt]
trim1 = 3
trim2 = 4
trim3 = 5
gain1 = 0
gain2 = 17
gain3 = 31

[ss]
trim1 = 7
trim2 = 0
trim3 = 1
gain1 = 30
gain2 = 2
gain3 = 9
