"""The kit's layers and the few design rules that the template and the generators rely on.

Values are those of the SG13G2 layout rules (Rev. 0.4), named as the rules name them.
"""

KIT = "ihp-sg13g2"

# gds layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "NWell.text": (31, 25),
    "nBuLay": (32, 0),
    "Substrate.text": (40, 25),
    "prBoundary": (189, 4),
}

RULES = {
    "NW.a": 0.62,     # NWell width
    "NW.c": 0.31,     # NWell enclosure of P+Activ
    "NW.d": 0.31,     # NWell space to external N+Activ
    "NW.e": 0.24,     # NWell enclosure of an NWell tie
    "NW.f": 0.24,     # NWell space to a substrate tie
    "NBL.a": 1.00,    # nBuLay width
    "NBL.c": 3.20,    # nBuLay space
    "nmosi.b": 1.24,  # nBuLay enclosure of Iso-PWell-Activ
    "nmosi.c": 0.39,  # NWell space to Iso-PWell-Activ
    "nmosi.d": 0.62,  # NWell-nBuLay ring width
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Act.c": 0.23,    # Activ source and drain extension
    "Gat.a": 0.13,    # GatPoly width
    "Gat.b": 0.18,    # GatPoly space
    "Gat.c": 0.18,    # GatPoly end cap over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "pSD.a": 0.31,    # pSD width
    "pSD.b": 0.31,    # pSD space
    "pSD.c": 0.18,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # pSD space to unrelated N+Activ in PWell
    "pSD.i": 0.30,    # pSD enclosure of a PFET gate
    "pSD.j": 0.30,    # pSD space to an NFET gate
    "Cnt.a": 0.16,    # Cont width
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "Cnt.g2": 0.09,   # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 end cap enclosure of Cont
    "M1.d": 0.09,     # Metal1 area, in um2
    "V1.a": 0.19,     # Via1 width
    "V1.c": 0.01,     # Metal1 enclosure of Via1
    "V1.c1": 0.05,    # Metal1 end cap enclosure of Via1
    "Mn.a": 0.20,     # Metal2 to Metal5 width
    "Mn.b": 0.21,     # Metal2 to Metal5 space
    "Mn.c1": 0.05,    # Metal(n) end cap enclosure of Via(n-1)
    "LU.a": 20.0,     # P+Activ in NWell to an NWell tie
}
