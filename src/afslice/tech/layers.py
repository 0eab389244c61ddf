"""The project's SKY130 layer map: the one place where GDS layer/purpose numbers live.

Numbers checked against sky130A.lyp, Magic's sky130A tech file and
../shared/reference/skywater-pdk-docs/gds_layers.csv (tests/test_tech.py re-checks them).
"""

# (layer, datatype) pairs, kit names.
NWELL = (64, 20)
NWELL_PIN = (64, 16)
NWELL_LABEL = (64, 5)      # VPB body label (kit cells: text "VPB" on 64/5)
PWELL_LABEL = (64, 59)     # VNB body label (kit cells: text "VNB" on 64/59); without it the
                           # nfet bulk extracts as VSUBS and LVS fails on pins
PWELL_PIN = (122, 16)      # pwell pin purpose, as the kit cells carry under the VNB text
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
LI1 = (67, 20)
LI1_PIN = (67, 16)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
AREAID_SC = (81, 4)        # areaid.standardc: relaxes diff-contact-to-gate rules (licon.11a)
PR_BOUNDARY = (235, 4)     # Magic reads it as the cell's FIXED_BBOX; LEF SIZE comes from it

# Names used by the checks that compare against the kit (KLayout XOR) and by the LEF writer.
BY_NAME = {
    "nwell": NWELL, "diff": DIFF, "tap": TAP, "poly": POLY, "licon1": LICON1, "npc": NPC,
    "nsdm": NSDM, "psdm": PSDM, "hvtp": HVTP, "li1": LI1, "mcon": MCON, "met1": MET1,
    "via": VIA, "met2": MET2, "areaid.standardc": AREAID_SC, "prBoundary": PR_BOUNDARY,
}
# Pin purpose that goes with each routing layer: a label on it becomes a port in Magic.
PIN_OF = {LI1: LI1_PIN, MET1: MET1_PIN, MET2: MET2_PIN}
LABEL_OF = {LI1: LI1_LABEL, MET1: MET1_LABEL, MET2: MET2_LABEL}
