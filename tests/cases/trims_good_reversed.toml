[tt_passives_085]
corner = "tt"
rfac = 0.85
cfac = 0.85
trim1 = 2
trim2 = 6
trim3 = 0
gain1 = 8
gain2 = 9
gain3 = 10

[ss]
corner = "ss"
rfac = 1.15
cfac = 1.15
trim1 = 7
trim2 = 0
trim3 = 1
gain1 = 30
gain2 = 2
gain3 = 9

[tt]
corner = "tt"
rfac = 1.0
cfac = 1.0
trim1 = 3
trim2 = 4
trim3 = 5
gain1 = 0
gain2 = 17
gain3 = 31
