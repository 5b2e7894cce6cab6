[tt]
corner = "tt"
rfac = 1.0
cfac = 1.0
trim1 = 3
trim2 = 3
trim3 = 3
gain1 = 15
gain2 = 15
gain3 = 15

[tt_passives_085]
corner = "tt"
rfac = 0.85
cfac = 0.85
trim1 = 4
trim2 = 4
trim3 = 4
gain1 = 31
gain2 = 31
gain3 = 31

[tt_passives_115]
corner = "tt"
rfac = 1.15
cfac = 1.15
trim1 = 2
trim2 = 2
trim3 = 2
gain1 = 0
gain2 = 0
gain3 = 0

[ss]
corner = "ss"
rfac = 1.15
cfac = 1.15
trim1 = 0
trim2 = 0
trim3 = 0
gain1 = 23
gain2 = 23
gain3 = 23

[ss_passives_085]
corner = "ss"
rfac = 0.85
cfac = 0.85
trim1 = 1
trim2 = 1
trim3 = 1
gain1 = 30
gain2 = 29
gain3 = 28

[ff]
corner = "ff"
rfac = 0.85
cfac = 0.85
trim1 = 7
trim2 = 7
trim3 = 7
gain1 = 16
gain2 = 16
gain3 = 16

[ff_passives_115]
corner = "ff"
rfac = 1.15
cfac = 1.15
trim1 = 6
trim2 = 5
trim3 = 4
gain1 = 1
gain2 = 2
gain3 = 3
