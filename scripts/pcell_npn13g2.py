#!/usr/bin/env python3
"""Draw the kit's npn13G2 PCell (library SG13_dev) at given Nx, le, we and write the merged area of
every layer/datatype in the drawn cell as JSON.

    $PYTHON_EXE scripts/pcell_npn13g2.py --nx 1 --le 0.9u --we 0.07u --out FILE.json

Runs under a Python that has the `klayout` module ($PYTHON_EXE). The kit is found through
$PDK_ROOT (ihp-sg13g2/libs.tech/klayout). Parameters are passed to the PCell as strings ('0.9u'),
Nx as an integer, as the PCell's own defaults are. Exit status 0 only when the cell was drawn with
the parameters asked for and the JSON was written; any other outcome exits non-zero with a message
on stderr.
"""

import argparse
import hashlib
import json
import os
import re
import sys

LENGTH_RE = re.compile(r"^([0-9]+(?:\.[0-9]+)?)u$")


def fail(msg):
    sys.stderr.write("pcell_npn13g2: " + msg + "\n")
    sys.exit(2)


def parse_len(name, text):
    m = LENGTH_RE.match(text)
    if not m:
        fail("--%s %r: expected a length in micrometres such as '0.9u'" % (name, text))
    v = float(m.group(1))
    if v <= 0.0:
        fail("--%s %r: must be positive" % (name, text))
    return v


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--nx", type=int, required=True, help="emitters, 1..10")
    ap.add_argument("--le", required=True, help="emitter length, e.g. 0.9u")
    ap.add_argument("--we", required=True, help="emitter width, e.g. 0.07u")
    ap.add_argument("--out", required=True, help="JSON file to write")
    a = ap.parse_args()
    if not 1 <= a.nx <= 10:
        fail("--nx %d: the PCell accepts 1..10" % a.nx)
    le_um = parse_len("le", a.le)
    we_um = parse_len("we", a.we)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    kdir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout")
    pydir = os.path.join(kdir, "python")
    code = os.path.join(pydir, "sg13g2_pycell_lib", "ihp", "npn13G2_code.py")
    if not os.path.isfile(code):
        fail("kit PCell code not found: %s" % code)

    with open(code, "rb") as f:
        code_sha = hashlib.sha256(f.read()).hexdigest()

    try:
        import klayout.db as db
    except ImportError as e:
        fail("the klayout Python module is missing (%s); run under $PYTHON_EXE" % e)

    sys.path.insert(0, pydir)
    sys.path.insert(0, os.path.join(pydir, "pycell4klayout-api", "source", "python"))
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers library SG13_dev)
    except Exception as e:  # the kit's import raises many kinds
        fail("cannot load the kit's PCell library from %s: %r" % (pydir, e))

    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        fail("library SG13_dev not registered by sg13g2_pycell_lib")
    decl = lib.layout().pcell_declaration("npn13G2")
    if decl is None:
        fail("PCell npn13G2 not found in library SG13_dev")

    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    params = {"Nx": a.nx, "le": a.le, "we": a.we}
    cell = ly.create_cell("npn13G2", "SG13_dev", params)
    if cell is None:
        fail("create_cell(npn13G2, SG13_dev) returned nothing for %r" % params)
    got = cell.pcell_parameters_by_name()
    for k, v in params.items():
        if str(got.get(k)) != str(v):
            fail("PCell parameter %s: asked %r, drawn %r" % (k, v, got.get(k)))

    top = ly.create_cell("TOP")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    if abs(ly.dbu - 0.001) > 1e-12:
        fail("layout dbu %g um, expected 0.001" % ly.dbu)

    def merged(layer, datatype):
        li = ly.find_layer(layer, datatype)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged()

    def record(region, **extra):
        # area in dbu^2 is an exact integer; dbu is 1 nm, so area_um2 = nm^2 / 1e6
        rec = {"area_um2": region.area() / 1e6, "polygons": region.count()}
        rec.update(extra)
        return rec

    layers = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        region = db.Region(top.begin_shapes_rec(li)).merged()
        if region.count() == 0:
            continue  # text-only layers (TEXT 63/0) carry no area
        layers["%d/%d" % (info.layer, info.datatype)] = record(region, name=info.name or "")
    for key in ("33/0", "51/0", "1/20", "7/21"):
        if key not in layers:
            fail("the drawn npn13G2 has no %s" % key)

    # Derived outlines (rules in docs/geometry.md).
    # BiWind (3/0, "active npn collector region") is stripped from the open kit's layouts
    # (ihpSG13Pc_delBipLay); its enclosure of EmWind is the PCell's own bipwinx (across the
    # emitter, x) and bipwiny (along it, y), the same 0.07 um / 0.1 um as npn13G2L's
    # BiWind_enc_hori / BiWind_enc_vert.
    bipwinx = parse_len("bipwinx", str(got["bipwinx"]))
    bipwiny = parse_len("bipwiny", str(got["bipwiny"]))
    emwind = merged(33, 0)
    dx = int(round(bipwinx / ly.dbu))
    dy = int(round(bipwiny / ly.dbu))
    biwind = db.Region()
    for poly in emwind.each():
        if not poly.is_box():
            fail("EmWind polygon %s is not a rectangle" % poly)
        biwind.insert(poly.bbox().enlarged(dx, dy))
    biwind.merge()
    activ_mask = merged(1, 20)
    nsd_block = merged(7, 21)
    derived = {
        "BiWind": record(
            biwind,
            rule="EmWind (33/0) sized by bipwinx=%s across, bipwiny=%s along the emitter"
            % (got["bipwinx"], got["bipwiny"]),
        ),
        "Activ.mask&nSD.block": record(
            activ_mask & nsd_block, rule="Activ.mask (1/20) AND nSD.block (7/21)"
        ),
        "EmWind-Activ.mask": record(
            emwind - activ_mask, rule="EmWind (33/0) NOT Activ.mask (1/20)"
        ),
    }

    out = {
        "tool": "scripts/pcell_npn13g2.py",
        "klayout": db.__version__ if hasattr(db, "__version__") else "",
        "library": "SG13_dev",
        "cell": "npn13G2",
        "technology": ly.technology_name,
        "params": {"Nx": a.nx, "le": a.le, "we": a.we},
        "le_um": le_um,
        "we_um": we_um,
        "dbu_um": ly.dbu,
        "pcell_code_sha256": code_sha,
        "layers": layers,
        "derived": derived,
    }
    tmp = a.out + ".tmp%d" % os.getpid()
    with open(tmp, "w") as f:
        json.dump(out, f, indent=1, sort_keys=True)
        f.write("\n")
    os.replace(tmp, a.out)


if __name__ == "__main__":
    main()
