DBU_UM = 0.001   # database unit
GRID = 5         # manufacturing grid, nm

# LAYERS (layer, datatype) from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# RULES in nm, named as in the kit's layout rules
RULES = {
    "NW.c": 310,     # NWell enclosure of P+Activ
    "NW.d": 310,     # NWell space to N+Activ
    "Gat.a": 130,    # GatPoly width
    "Gat.b": 180,    # GatPoly space
    "Gat.c": 180,    # GatPoly end cap over Activ
    "Gat.d": 70,     # GatPoly space to Activ
    "pSD.c": 180,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,    # pSD enclosure of P+Activ in PWell
    "pSD.i": 300,    # pSD enclosure of a PFET gate
    "pSD.j": 300,    # pSD space to an NFET gate
    "Cnt.a": 160,    # Cont width
    "Cnt.b": 180,    # Cont space
    "Cnt.c": 70,     # Activ enclosure of Cont
    "Cnt.d": 70,     # GatPoly enclosure of Cont
    "Cnt.e": 140,    # Cont on GatPoly space to Activ
    "Cnt.f": 110,    # Cont on Activ space to GatPoly
    "M1.a": 160,     # Metal1 width
    "M1.b": 180,     # Metal1 space
    "M1.c1": 50,     # Metal1 end cap enclosure of Cont
    "M1.d": 90000,   # Metal1 area, nm2
    "V1.a": 190,     # Via1 width
    "V1.c": 10,      # Metal1 enclosure of Via1
    "V1.c1": 50,     # Metal1 end cap enclosure of Via1
    "V1.b": 220,     # Via1 space
    "Mn.a": 200,     # Metal2 to Metal5 width
    "Mn.c1": 50,     # Metal2 to Metal5 end cap enclosure of a via
    "Mn.d": 144000,  # Metal2 to Metal5 area, nm2
}

