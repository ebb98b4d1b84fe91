[library]
cells = ["CP3L_X1", "CSP3L_X1", "CSP3L_PG_X1"]
