# The output straps' wire loads for tx_slice (blocks/tx_slice.spice, its header's "output straps"):
# tx_slice is not drawn, so its two straps a pad, from tx_drv's pad bus to the coil's stage lead
# (strap 1) and from the coil's pad lead to the bond pad (strap 2), are estimated on a floorplan
# of the drawn tx_drv and tx_coil, with the kit's capacitance rules.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/strap_estimate.py
#      (make straps, after make layout layout-coil); prints name = value lines, exits 1 on a
#      missing layout, pin, bus or rule.
#
# Floorplan (tx_slice's header): the coil block above tx_drv, both centred on x = 0, the block's
# lower edge CHANNEL_UM above tx_drv's upper edge; each bond pad (the kit's 80 um bondpad) PAD_GAP_UM
# beside the coil block, level with the channel. Strap 1: TopMetal2, STRAP_W_UM wide, straight up
# from pad_p's bus (TopMetal1, read from the GDS by its label) at the coil's stage-side terminal's
# x to that terminal's end. Strap 2: TopMetal1, STRAP_W_UM wide, from the pad-side terminal's end
# down to the channel's middle and along it to the pad's edge; where it leaves the terminal it
# passes under strap 1.
# Capacitance: the kit's Magic technology file for SG13G2, its extract section, nominal
# capacitances (variants ()): defaultoverlap / defaultareacap (aF/um2) and defaultsideoverlap /
# defaultperimeter (aF/um an edge) of TopMetal2 (allm7) and TopMetal1 (allm6), read from the file.
# Under strap 1's footprint over tx_drv each point takes the rule of the topmost metal below it
# in tx_drv's GDS (TopMetal1, Metal5 .. Metal1, else the substrate); its edges take the same
# shares. Strap 2 runs over the channel, bare substrate.
import os
import re
import sys

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH = PDK + "/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
# the two layouts (klayout -rd drv_gds=... -rd coil_gds=... for others: tests/test_strap_estimate.py)
DRV_GDS = globals().get("drv_gds", "build/layout/tx_drv.gds")
COIL_GDS = globals().get("coil_gds", "build/layout/tx_coil.gds")
CHANNEL_UM = 20.0      # tx_drv's upper edge to the coil block's lower edge
PAD_GAP_UM = 5.0       # coil block's side to the bond pad
STRAP_W_UM = 6.0       # both straps: the coil's own conductor width
LAYERS = [("TopMetal1", (126, 0), "allm6 metal6"), ("Metal5", (67, 0), "allm5 metal5"),
          ("Metal4", (50, 0), "allm4 metal4"), ("Metal3", (30, 0), "allm3 metal3"),
          ("Metal2", (10, 0), "allm2 metal2"), ("Metal1", (8, 0), "allm1 metal1")]


def fail(msg):
    """Stops with exit status 1 (klayout -zz takes a SystemExit's message and exits 0)."""
    sys.stderr.write("strap_estimate: %s\n" % msg)
    sys.stderr.flush()
    os._exit(1)


def nominal_rules():
    """The extract section's nominal capacitance lines (variants ()), as one text."""
    text = open(TECH).read()
    start = text.find("variants ()\n# Nominal capacitances")
    end = text.find("variants (hrhc),(lrhc)", start)
    if start < 0 or end < 0:
        fail("no nominal capacitance section in " + TECH)
    return text[start:end]


def rule(rules, kind, over):
    """The value of one rule line: ``kind`` (defaultoverlap, defaultsideoverlap, defaultareacap,
    defaultperimeter) of the layer pair ``over`` (e.g. "allm7 metal7 allm6 metal6")."""
    pat = r"^\s*%s\s+%s\s+([0-9.]+)\s*$" % (kind, re.escape(over).replace(r"\ ", r"\s+"))
    found = re.findall(pat, rules, re.M)
    if len(found) != 1:
        fail("%d lines of %s %s in the kit's rules" % (len(found), kind, over))
    return float(found[0])


def region(layout, top, ld):
    li = layout.find_layer(*ld)
    return pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li)).merged()


def label_box(layout, top, name):
    """The TopMetal1 pin box (126/2) that carries text ``name``."""
    li = layout.find_layer(126, 2)
    texts, boxes = {}, []
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            texts[s.text.string] = s.dtext.transformed(it.dtrans()).position()
        elif s.is_box():
            boxes.append(s.dbbox().transformed(it.dtrans()))
        it.next()
    if name not in texts:
        fail("no pin %s" % name)
    hit = {(b.left, b.bottom, b.right, b.top): b for b in boxes if b.contains(texts[name])}  # a box drawn twice is one
    hit = list(hit.values())
    if len(hit) != 1:
        fail("%d pin boxes under %s" % (len(hit), name))
    return hit[0]


rules = nominal_rules()
for path in (DRV_GDS, COIL_GDS):
    if not os.path.isfile(path):
        fail("no layout %s (make layout layout-coil)" % path)
drv = pya.Layout()
drv.read(DRV_GDS)
dtop = drv.top_cell()
coil = pya.Layout()
coil.read(COIL_GDS)
ctop = coil.top_cell()
dbu = drv.dbu
drv_box = dtop.dbbox()
coil_box = ctop.dbbox()

# pad_p's bus: the TopMetal1 polygon under its label
bus_lab = label_box(drv, dtop, "pad_p")
tm1 = region(drv, dtop, (126, 0))
bus = [p.bbox().to_dtype(dbu) for p in tm1.each() if p.inside(bus_lab.center().to_itype(dbu))]
if len(bus) != 1:
    fail("%d TopMetal1 polygons under pad_p's label, one expected" % len(bus))
bus = bus[0]
# the coil block placed: its lower edge CHANNEL_UM above tx_drv's upper edge
dy = drv_box.top + CHANNEL_UM - coil_box.bottom
la = label_box(coil, ctop, "drv_p").moved(0, dy)
lb = label_box(coil, ctop, "pad_p").moved(0, dy)
lead_end = la.bottom                   # both leads end at the coil's lower edge (their pin boxes)
x1 = la.center().x

# strap 1 over tx_drv: from the bus's upper edge to tx_drv's upper edge
over = pya.DBox(x1 - STRAP_W_UM / 2, bus.top, x1 + STRAP_W_UM / 2, drv_box.top)
rest = pya.Region(over.to_itype(dbu))
area_um2 = over.width() * over.height()
c_area = c_edge = 0.0
print("strap1_over_drv_um = %.2f" % over.height())
for name, ld, mag in LAYERS:
    got = region(drv, dtop, ld) & rest
    share = got.area() * dbu * dbu / area_um2
    rest -= got
    c_area += share * rule(rules, "defaultoverlap", "allm7 metal7 " + mag)
    c_edge += share * rule(rules, "defaultsideoverlap", "allm7 metal7 " + mag)
    print("strap1_share_%s = %.3f" % (name, share))
share = rest.area() * dbu * dbu / area_um2
print("strap1_share_substrate = %.3f" % share)
c_area += share * rule(rules, "defaultoverlap", "allm7 metal7 pwell well")
c_edge += share * rule(rules, "defaultsideoverlap", "allm7 metal7 pwell well")
c1_drv = (c_area * STRAP_W_UM + 2 * c_edge) * over.height() * 1e-3
print("strap1_area_af_um2 = %.3f" % c_area)
print("strap1_edge_af_um = %.2f" % c_edge)
print("strap1_over_drv_ff = %.2f" % c1_drv)
# strap 1 over the channel (bare substrate), less the crossing with strap 2
tm2_sub = STRAP_W_UM * rule(rules, "defaultareacap", "allm7 metal7") + 2 * rule(rules, "defaultperimeter", "allm7 metal7")
chan_len = lead_end - drv_box.top - STRAP_W_UM
c1_chan = tm2_sub * chan_len * 1e-3
print("strap1_over_channel_um = %.2f" % chan_len)
print("strap1_over_channel_ff = %.2f" % c1_chan)
print("strap1_ff = %.2f" % (c1_drv + c1_chan))
# strap 2: from the pad lead's end down to the channel's middle, then to the pad's edge
y_mid = drv_box.top + CHANNEL_UM / 2
pad_edge = coil_box.left - PAD_GAP_UM
len2 = (lead_end - y_mid) + (lb.center().x - pad_edge) - STRAP_W_UM
tm1_sub = STRAP_W_UM * rule(rules, "defaultareacap", "allm6 metal6") + 2 * rule(rules, "defaultperimeter", "allm6 metal6")
print("strap2_um = %.2f" % len2)
print("strap2_af_um = %.2f" % tm1_sub)
print("strap2_ff = %.2f" % (tm1_sub * len2 * 1e-3))
# the crossing: STRAP_W_UM square of TopMetal2 over TopMetal1, and the two edges of strap 1 there
cross = (STRAP_W_UM ** 2 * rule(rules, "defaultoverlap", "allm7 metal7 allm6 metal6")
         + 2 * STRAP_W_UM * rule(rules, "defaultsideoverlap", "allm7 metal7 allm6 metal6")) * 1e-3
print("strap_cross_ff = %.2f" % cross)
