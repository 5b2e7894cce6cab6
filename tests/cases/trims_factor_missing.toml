[tt]
corner = "tt"
rfac = 1.0
trim1 = 3
trim2 = 4
trim3 = 5
gain1 = 15
gain2 = 15
gain3 = 15
