# Substrate and well ties of a drawn block: every N+ area outside an n-well
# must lie within LIMIT um of a P+ substrate tie, every P+ area inside one
# within LIMIT um of an N+ well tie.  Prints the worst distance of each kind
# and exits 1 when one is beyond the limit.
# usage: python tap_check.py LAYOUT.gds [LIMIT_UM]
import sys
import klayout.db as db

gds = sys.argv[1]
limit = float(sys.argv[2]) if len(sys.argv) > 2 else 15.0
ly = db.Layout()
ly.read(gds)
top = ly.top_cell()

def layer(n, d=0):
    return db.Region(top.begin_shapes_rec(ly.layer(n, d)))

um = lambda v: int(round(v / ly.dbu))
activ, psd, nwell, cont, poly = layer(1), layer(14), layer(31), layer(6), layer(5)
diff = activ - poly                          # diffusion outside the gates
nplus_out = (diff - psd) - nwell             # N+ sources, drains outside wells
pplus_in = (diff & psd) & nwell              # P+ sources, drains in wells
ptap = ((activ & psd) - nwell).interacting(cont) - poly.sized(um(0.5))
ntap = ((activ - psd) & nwell).interacting(cont) - poly.sized(um(0.5))

def worst(area, ties):
    """Largest distance from any part of area to the nearest tie (0.25 um steps)."""
    d = 0.0
    while d < 50.0:
        if (area - ties.sized(um(d))).is_empty():
            return d
        d += 0.25
    return float("inf")

status = 0
for name, area, ties in (("N+ outside n-wells to substrate tie", nplus_out - ptap, ptap),
                         ("P+ inside n-wells to well tie", pplus_in - ntap, ntap)):
    if area.is_empty():
        print(f"{name}: none")
        continue
    d = worst(area, ties)
    print(f"{name}: worst {d:.2f} um (limit {limit:.1f} um)")
    if d > limit:
        status = 1
sys.exit(status)
