# design rules in nm, named as in the SG13G2 layout rules

GRID = 5

# activ
ACT_SPACE = 210            # Act.b

# gatpoly
GATE_LENGTH = 130          # Gat.a1, Gat.a2
POLY_WIDTH = 130           # Gat.a
POLY_SPACE = 180           # Gat.b
POLY_ENDCAP = 180          # Gat.c
POLY_ACTIVE_SPACE = 70     # Gat.d

# cont
CONT = 160                 # Cnt.a
CONT_SPACE = 180           # Cnt.b
CONT_ACTIVE_ENCLOSURE = 70 # Cnt.c
CONT_POLY_ENCLOSURE = 70   # Cnt.d
CONT_GATE_SPACE = 110      # Cnt.f

# metal1
M1_WIDTH = 160             # M1.a
M1_ENDCAP = 50             # M1.c1
M1_SPACE = 180             # M1.b

# via1 and metal2
VIA1 = 190                 # V1.a
VIA1_M1_ENDCAP = 50        # V1.c1
VIA1_M1_ENCLOSURE = 10     # V1.c
M2_WIDTH = 200             # M2.a
M2_SPACE = 210             # M2.b
VIA1_M2_ENDCAP = 50        # M2.c1
VIA1_M2_ENCLOSURE = 5      # M2.c

# wells and implants
NWELL_PACTIVE = 310        # NW.c
NWELL_NACTIVE = 310        # NW.d
PSD_PGATE = 300            # pSD.i
PSD_NGATE = 300            # pSD.j

# activ under a contact next to a narrow gate, which widens this far from the gate so that
# the widened part keeps Gat.d to the gate's end cap
NARROW_CONT_GATE = POLY_ACTIVE_SPACE + CONT_ACTIVE_ENCLOSURE
CONT_ACTIVE = CONT + 2 * CONT_ACTIVE_ENCLOSURE
