.param scale = 1.0
