[tt
trim1 = 3
