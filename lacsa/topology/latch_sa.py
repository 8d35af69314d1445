# ----------------------------------------------------------------------------
# latch_sa.py    Drain-input latch with PMOS pass devices
# ----------------------------------------------------------------------------

from . import Topology

TOPOLOGY = Topology(
    name="latch_sa",
    template="latch_sa.spice.j2",
    ports=("BL", "BLB", "SAE", "SAEB", "OUT", "OUTB", "VDD", "VSS"),
    devices={
        "Mpass":    "pfet_01v8",
        "MpassBar": "pfet_01v8",
        "Mtop":     "pfet_01v8",
        "Mup":      "pfet_01v8",
        "MupBar":   "pfet_01v8",
        "Mdown":    "nfet_01v8",
        "MdownBar": "nfet_01v8",
        "Mbottom":  "nfet_01v8",
        "MoutP":    "pfet_01v8",
        "MoutN":    "nfet_01v8",
        "MoutbP":   "pfet_01v8",
        "MoutbN":   "nfet_01v8",
    },
    pairs=(("Mpass", "MpassBar"), ("Mup", "MupBar"), ("Mdown", "MdownBar"),
           ("MoutbP", "MoutP"), ("MoutbN", "MoutN")),
    nets={
        "Mpass":    ("S",    "SAE",  "BL",   "VDD"),
        "MpassBar": ("SB",   "SAE",  "BLB",  "VDD"),
        "Mtop":     ("TOP",  "SAEB", "VDD",  "VDD"),
        "Mup":      ("S",    "SB",   "TOP",  "VDD"),
        "MupBar":   ("SB",   "S",    "TOP",  "VDD"),
        "Mdown":    ("S",    "SB",   "BOT",  "VSS"),
        "MdownBar": ("SB",   "S",    "BOT",  "VSS"),
        "Mbottom":  ("BOT",  "SAE",  "VSS",  "VSS"),
        "MoutP":    ("OUT",  "SB",   "VDD",  "VDD"),
        "MoutN":    ("OUT",  "SB",   "VSS",  "VSS"),
        "MoutbP":   ("OUTB", "S",    "VDD",  "VDD"),
        "MoutbN":   ("OUTB", "S",    "VSS",  "VSS"),
    },
    rails=("VDD", "VSS"),
)
