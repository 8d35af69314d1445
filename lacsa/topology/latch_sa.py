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
)
