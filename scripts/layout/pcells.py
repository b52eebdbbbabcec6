# KLayout batch script: draws the IHP SG13G2 PCells (library SG13_dev) that a layout needs.
# Run by scripts/layout/hold_core.py, one KLayout at a time:
#   klayout -zz -rd spec=SPEC.json -rd out=OUT.gds -r scripts/layout/pcells.py
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (which registers SG13_dev).
# SPEC.json: a list of {"cell": NAME, "pcell": nmosHV|pmosHV|nmos|pmos|cmim, "params": {...}}.
# Each PCell is copied into a static cell of the given name, so the GDS has no library proxies.
import json
import pya

specs = json.load(open(spec))          # noqa: F821 (set by -rd)
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("pcells.py: library SG13_dev not found (KLAYOUT_PATH?)")

src = pya.Layout()
src.technology_name = "sg13g2"
dst = pya.Layout()
dst.dbu = src.dbu
for s in specs:
    proxy = src.create_cell(s["pcell"], "SG13_dev", s["params"])
    if proxy is None:
        raise SystemExit("pcells.py: no PCell %s" % s["pcell"])
    cell = dst.create_cell(s["cell"])
    cell.copy_tree(proxy)
    cell.flatten(True)
    print("pcell", s["cell"], cell.bbox())
opt = pya.SaveLayoutOptions()
opt.gds2_write_timestamps = False
dst.write(out, opt)                    # noqa: F821 (set by -rd)
