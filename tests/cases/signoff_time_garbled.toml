[library
cells = ["CP3L_X1"]
