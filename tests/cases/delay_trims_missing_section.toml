[tt]
trim1 = 3
trim3 = 1
