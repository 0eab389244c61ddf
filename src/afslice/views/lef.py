"""LEF view generated from the layout, and the checks that keep a committed LEF honest.

The LEF is derived, never hand-edited: write_library() writes one library LEF of every
cell (as the kit ships lef/sky130_fd_sc_hd.lef), write_lef() one cell's; lef_matches()
regenerates a cell's MACRO and compares it with the one in a committed file,
pin_on_shape() proves every pin rectangle sits on the li1/met shapes of the pin's net (the
labelled shape and what mcon joins to it). Signal pin directions come from the caller
(the cell's Verilog model): a labelled pin without one is an error, not a guess.
"""
import re
from pathlib import Path

import klayout.db as db

from afslice.tech import layers as L
from afslice.layout import cell_box, load_cell, region, rows_of
from afslice.tools import ToolError, pdk_root, write_atomic
from afslice.views.nets import antenna_areas

# Routing layers that carry pins and obstructions, in LEF order, with their LEF names.
ROUTING = [(L.LI1, "li1"), (L.MET1, "met1"), (L.MET2, "met2")]
SUPPLY = {"VPWR": "POWER", "VGND": "GROUND"}
BODY = {"VPB": ("nwell", "POWER"), "VNB": ("pwell", "GROUND")}
HEADER = ["VERSION 5.7 ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
# The site of a cell N rows tall. One row is the kit's unithd (its tech LEF declares it); a
# double-height cell sits on the library's own site, declared in the library's LEF, of the
# size of the kit's unithddbl (0.46 x 5.44): a cell LEF may declare its own SITE, and the
# flow takes it as an additional site ("Toolchain facts for SKY130 cell work on these
# machines", "OpenROAD flow with the project's cells").
SITES = {1: "unithd", 2: "afslice_dbl"}
OWN_SITES = {"afslice_dbl": 2}          # our own sites and their rows
# The kit's tech LEF: where the kit's sites (unithd, unithddbl) are declared.
KIT_TLEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
# The kit draws the VNB pwell as each nmos diffusion island grown by 0.13 um (measured on
# 221 of the kit's LEFs); the GDS carries no pwell layer, so we rebuild it the same way.
PWELL_MARGIN_UM = 0.13


def top_texts(ly, c, layers):
    """Texts drawn in the cell itself on the given layers: [(string, Point)].
    Only the top cell: labels inside placed child cells are the children's pins, not ours."""
    out = []
    for layer in layers:
        li = ly.find_layer(*layer)
        if li is None:
            continue
        for s in c.shapes(li).each():
            if s.is_text():
                out.append((s.text.string, s.text.trans.disp))
    return out


def rects(reg):
    """Decompose a merged region into rectangles the way the kit LEF does: horizontal slabs,
    vertically stacked slabs of the same width joined. Non-Manhattan pieces stay polygons.
    Returns (sorted boxes, sorted polygons) for deterministic output."""
    boxes, polys = [], []
    for p in reg.merged().each():
        if not p.is_box() and any(e.dx() and e.dy() for e in p.each_edge()):
            polys.append(p)
            continue
        # Cut at every vertex height; within a band the merged pieces are maximal intervals.
        ys = sorted({q.y for q in p.each_point_hull()} | {q.y for h in range(p.holes())
                                                           for q in p.each_point_hole(h)})
        bb, shape = p.bbox(), db.Region(p)
        merged = []
        for y0, y1 in zip(ys, ys[1:]):
            band = shape & db.Region(db.Box(bb.left, y0, bb.right, y1))
            for b in sorted((q.bbox() for q in band.each()), key=lambda b: b.left):
                for i, m in enumerate(merged):
                    if m.left == b.left and m.right == b.right and m.top == b.bottom:
                        merged[i] = db.Box(m.left, m.bottom, m.right, b.top)
                        break
                else:
                    merged.append(b)
        boxes += merged
    boxes.sort(key=lambda b: (-b.top, b.left, -b.bottom, b.right))
    polys.sort(key=lambda p: (-p.bbox().top, p.bbox().left, str(p)))
    return boxes, polys


def _um(v, dbu):
    return f"{round(v * dbu, 3) + 0.0:.3f}"  # + 0.0 avoids "-0.000"


def _geometry(reg, dbu, indent):
    boxes, polys = rects(reg)
    lines = [f"{indent}RECT {' '.join(_um(v, dbu) for v in (b.left, b.bottom, b.right, b.top))} ;"
             for b in boxes]
    for p in polys:
        pts = " ".join(f"{_um(q.x, dbu)} {_um(q.y, dbu)}" for q in p.each_point_hull())
        lines.append(f"{indent}POLYGON {pts} ;")
    return lines


def _net(shapes, mcon, seed):
    """Every li1 and met1 polygon reached from the seed polygons through mcon (li1 <-> mcon <->
    met1; not through licon, so diff/poly do not join nets). shapes: {layer: [polygons]},
    seed: {layer: set of indexes}. Returns the grown seed, same form."""
    net = {layer: set(seed.get(layer, ())) for layer in shapes}
    while True:
        cuts = db.Region()
        for layer, idx in net.items():
            cuts += mcon.overlapping(db.Region([shapes[layer][i] for i in idx]))
        grown = {layer: {i for i, p in enumerate(polys) if i in net[layer]
                         or not db.Region(p).overlapping(cuts).is_empty()}
                 for layer, polys in shapes.items()}
        if grown == net:
            return net
        net = grown


def pin_shapes(ly, c):
    """({pin name: {lef layer name: region}}, {(layer, datatype): region of pin shapes}), in cell
    coordinates. A routing pin is every merged shape its label sits on; a signal pin also
    carries every li1/met1 shape joined to those through mcon, so a router that drops a contact
    on the pin's li1 under our own met1 lane lands on the pin, not on an OBS. The supplies stay
    their labelled rails. A body pin is the well. Raises ToolError if one shape carries two
    names (a short) or a label hits nothing."""
    pins, used, used_regions = {}, {}, {}
    shapes = {layer: list(region(ly, c, layer).each()) for layer, _ in ROUTING}
    lname_of = dict(ROUTING)
    seeds = {}
    for layer, name in ROUTING:
        for text, pt in top_texts(ly, c, [L.LABEL_OF[layer], L.PIN_OF[layer]]):
            hit = [i for i, p in enumerate(shapes[layer]) if p.inside(pt)]
            if not hit:
                raise ToolError(f"{c.name}: label {text!r} on {name} at {pt} touches no {name} shape")
            seeds.setdefault(text, {}).setdefault(layer, set()).update(hit)
    mcon = region(ly, c, L.MCON)
    for text in sorted(seeds):
        net = seeds[text]
        if text not in SUPPLY:
            grown = _net({L.LI1: shapes[L.LI1], L.MET1: shapes[L.MET1]}, mcon, net)
            net = {**net, **{layer: idx for layer, idx in grown.items() if idx}}
        for layer, idx in net.items():
            for i in sorted(idx):
                owner = used.setdefault((layer, i), text)
                if owner != text:
                    raise ToolError(f"{c.name}: one {lname_of[layer]} shape carries pins "
                                    f"{owner!r} and {text!r}")
                used_regions.setdefault(layer, db.Region()).insert(shapes[layer][i])
                pins.setdefault(text, {}).setdefault(lname_of[layer], db.Region()).insert(shapes[layer][i])
    body = {t for t, _ in top_texts(ly, c, [L.NWELL_LABEL, L.PWELL_LABEL])}
    if "VPB" in body:
        pins.setdefault("VPB", {})["nwell"] = region(ly, c, L.NWELL)
    if "VNB" in body:
        nwell = region(ly, c, L.NWELL)
        islands = (region(ly, c, L.DIFF) - nwell).merged()
        grow = round(PWELL_MARGIN_UM / ly.dbu)
        pw = db.Region([p.bbox().enlarged(grow, grow) for p in islands.each()])
        pins.setdefault("VNB", {})["pwell"] = (pw + region(ly, c, L.PWELL_PIN)).merged()
    return pins, used_regions


def site_of(ly, c):
    """The name of the site cell C stands on, from its rows (SITES)."""
    n = rows_of(ly, c)
    if n not in SITES:
        raise ToolError(f"{c.name}: {n} rows tall, the library has sites for "
                        f"{' or '.join(map(str, SITES))} rows")
    return SITES[n]


def site_lines(name):
    """The SITE block of one of the library's own sites: 0.46 um wide (the kit's site) and
    its rows tall, CLASS CORE, SYMMETRY Y as the kit's unithddbl."""
    from afslice.cells.row import HEIGHT, SITE
    return [f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {SITE:.3f} BY {OWN_SITES[name] * HEIGHT:.3f} ;", f"END {name}"]


def _own_sites(macros):
    """The SITE blocks a LEF of MACROS (their lines) must declare, in SITES' order."""
    used = {l.split()[1] for m in macros for l in m if l.startswith("  SITE ")}
    return [l for name in SITES.values() if name in used and name in OWN_SITES
            for l in site_lines(name)]


def _ports(name, layers):
    """A pin's PORTs: a supply pin one per rail (a double-height cell's VGND has two, not
    joined inside the cell, as the kit writes its double-height cells); any other pin one,
    holding all its shapes."""
    order = ("li1", "met1", "met2", "nwell", "pwell")
    if name not in SUPPLY:
        return [{l: layers[l] for l in order if l in layers}]
    pieces = [(l, p) for l in order if l in layers for p in layers[l].merged().each()]
    pieces.sort(key=lambda lp: (-lp[1].bbox().top, lp[1].bbox().left))
    return [{l: db.Region(p)} for l, p in pieces]


def macro_lines(ly, c, directions):
    """The MACRO block of cell C, from 'MACRO' to 'END name', deterministic. DIRECTIONS maps
    each signal pin to input/output/inout."""
    site = site_of(ly, c)
    box = cell_box(ly, c)
    move = db.Trans(-box.left, -box.bottom)  # LEF ORIGIN 0 0 is the box's lower left
    dbu = ly.dbu
    pins, used = pin_shapes(ly, c)
    if not pins:
        raise ToolError(f"{c.name}: no pin labels found")
    antenna = antenna_areas(ly, c)
    # no NOWIREEXTENSIONATPIN: obsolete since LEF 5.6, OpenROAD warns on it (LEFPARS-2008)
    out = [f"MACRO {c.name}", "  CLASS CORE ;",
           f"  FOREIGN {c.name} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_um(box.width(), dbu)} BY {_um(box.height(), dbu)} ;",
           "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for name in sorted(pins):
        if name in SUPPLY or name in BODY:
            direction, use = "INOUT", SUPPLY.get(name) or BODY[name][1]
        else:
            if name not in directions:
                raise ToolError(f"{c.name}: pin {name} has no direction (not a pin of the cell's model)")
            direction = directions[name].upper()
            if direction not in ("INPUT", "OUTPUT", "INOUT"):
                raise ToolError(f"{c.name}: pin {name} has unknown direction {direction!r}")
            use = "SIGNAL"
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use == "SIGNAL":
            # as the kit writes them: gate area where the pin drives a gate, diffusion
            # area where it reaches a source/drain (our pass-transistor inputs have both)
            gate, sd = antenna.get(name, (0.0, 0.0))
            out += [f"    ANTENNAGATEAREA {gate:.6f} ;"] if gate > 0 else []
            out += [f"    ANTENNADIFFAREA {sd:.6f} ;"] if sd > 0 else []
        if name in SUPPLY:
            out.append("    SHAPE ABUTMENT ;")
        for port in _ports(name, pins[name]):
            out.append("    PORT")
            for lname, reg in port.items():
                out.append(f"      LAYER {lname} ;")
                out += _geometry(reg.transformed(move), dbu, "        ")
            out.append("    END")
        out.append(f"  END {name}")
    obs = []
    for layer, lname in ROUTING:
        rest = region(ly, c, layer) - used.get(layer, db.Region())
        if not rest.is_empty():
            obs.append(f"      LAYER {lname} ;")
            obs += _geometry(rest.transformed(move), dbu, "        ")
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out += [f"END {c.name}"]
    return out


def lef_text(ly, c, directions):
    """A LEF file holding cell C alone (and the site it stands on, if it is the library's)."""
    macro = macro_lines(ly, c, directions)
    return "\n".join(HEADER + _own_sites([macro]) + macro + ["END LIBRARY", ""])


def write_lef(gds, cell, out, directions):
    """Write the LEF of CELL alone from GDS to OUT (temp file then rename)."""
    ly, c = load_cell(gds, cell)
    text = lef_text(ly, c, directions)
    write_atomic(out, text)
    return Path(out)


def write_library(items, out):
    """One LEF of every cell of ITEMS [(gds, cell, directions)], in that order, to OUT:
    the library's LEF, as the kit ships one for all its cells, after the library's own sites
    its cells stand on. Written only once every macro has been made."""
    macros = []
    for gds, cell, directions in items:
        ly, c = load_cell(gds, cell)
        macros.append(macro_lines(ly, c, directions))
    lines = HEADER + _own_sites(macros) + [l for m in macros for l in m]
    write_atomic(out, "\n".join(lines + ["END LIBRARY", ""]))
    return Path(out)


def macro_block(text, macro):
    """The lines of MACRO in a LEF TEXT, 'MACRO name' to 'END name', or None."""
    m = re.search(rf"^MACRO {re.escape(macro)}\n.*?^END {re.escape(macro)}$", text, re.M | re.S)
    return m.group(0) if m else None


# ---- reading LEF back (only what we write: macros, pins, ports, obs, rect/polygon) ----



def parse_lef(text, dbu=0.001):
    """{macro: {"attrs": {KEY: value}, "pins": {name: {"attrs":{}, "layers":{layer: Region},
    "ports": count}}, "obs": {layer: Region}}}, coordinates in dbu."""
    macros, m, pin, layers, layer = {}, None, None, None, None
    to = lambda s: round(float(s) / dbu)
    for raw in text.splitlines():
        words = raw.replace(";", " ").split()
        if not words:
            continue
        k = words[0]
        if k == "MACRO":
            m = macros[words[1]] = {"attrs": {}, "pins": {}, "obs": {}}
        elif m is None:
            continue
        elif k == "PIN":
            pin = m["pins"][words[1]] = {"attrs": {}, "layers": {}, "ports": 0}
            layers = pin["layers"]
        elif k == "OBS":
            pin, layers = None, m["obs"]
        elif k == "LAYER":
            layer = words[1]
            layers.setdefault(layer, db.Region())
        elif k == "RECT":
            x1, y1, x2, y2 = (to(v) for v in words[1:5])
            layers[layer].insert(db.Box(x1, y1, x2, y2))
        elif k == "POLYGON":
            v = [to(x) for x in words[1:]]
            layers[layer].insert(db.Polygon([db.Point(v[i], v[i + 1]) for i in range(0, len(v), 2)]))
        elif k in ("PORT", "END"):
            if k == "PORT" and pin is not None:
                pin["ports"] += 1
            if k == "END" and len(words) > 1 and words[1] in macros:
                m = pin = None
            continue
        else:
            (pin["attrs"] if pin is not None else m["attrs"])[k] = " ".join(words[1:])
    return macros


def parse_sites(text):
    """{site: {"CLASS": str, "SYMMETRY": str, "SIZE": (w, h) in um}} of the SITE blocks of a
    LEF TEXT ('SITE name' to 'END name' outside any MACRO; a MACRO's 'SITE name ;' names the
    site it stands on and is not one). A SIZE that is not 'W BY H' is kept as its text."""
    sites, site, in_macro = {}, None, None
    for raw in re.sub(r"#[^\n]*", "", text).splitlines():
        words = raw.replace(";", " ").split()
        if not words:
            continue
        if in_macro:
            in_macro = None if words[:2] == ["END", in_macro] else in_macro
        elif words[0] == "MACRO" and len(words) > 1:
            in_macro = words[1]
        elif site is None and words[0] == "SITE" and len(words) == 2 and ";" not in raw:
            site = words[1]
            sites[site] = {}
        elif site is not None and words[:2] == ["END", site]:
            site = None
        elif site is not None:
            value = " ".join(words[1:])
            if words[0] == "SIZE":
                m = re.fullmatch(r"(\d+(?:\.\d*)?) BY (\d+(?:\.\d*)?)", value)
                value = (float(m.group(1)), float(m.group(2))) if m else value
            sites[site][words[0]] = value
    return sites


def site_block(text, site):
    """The lines of SITE in a LEF TEXT, 'SITE name' to 'END name', or None."""
    m = re.search(rf"^SITE {re.escape(site)}\n.*?^END {re.escape(site)}$", text, re.M | re.S)
    return m.group(0) if m else None


def site_problems(text, site, where):
    """Where the declaration of the library's own SITE in a LEF TEXT (file WHERE) differs
    from what the library declares (site_lines): missing, any attribute, or its text. [] for
    the kit's sites, which the kit's tech LEF declares."""
    if site not in OWN_SITES:
        return []
    want = "\n".join(site_lines(site))
    got = parse_sites(text).get(site)
    if got is None:
        return [f"{where}: no SITE {site} declared"]
    expected = parse_sites(want)[site]
    diffs = [f"SITE {site}: {k} {expected.get(k)!r} vs {got.get(k)!r}"
             for k in sorted(set(expected) | set(got)) if expected.get(k) != got.get(k)]
    if not diffs and site_block(text, site) != want:
        diffs = [f"{where}: SITE {site} same content as the library's but formatting differs"]
    return diffs


def kit_sites():
    """The SITE blocks of the kit's tech LEF (unithd, unithddbl), parsed."""
    tlef = pdk_root() / KIT_TLEF
    if not tlef.is_file():
        raise ToolError(f"{tlef}: kit tech LEF not found")
    try:
        return parse_sites(tlef.read_text())
    except (OSError, UnicodeDecodeError) as e:
        raise ToolError(f"{tlef}: unreadable kit tech LEF ({type(e).__name__})") from None


def _compare(name, a, b):
    """Differences between two parsed macros (a = expected/regenerated, b = other)."""
    diffs = []
    for k in sorted(set(a["attrs"]) | set(b["attrs"])):
        if a["attrs"].get(k) != b["attrs"].get(k):
            diffs.append(f"{name}: {k} {a['attrs'].get(k)!r} vs {b['attrs'].get(k)!r}")
    for p in sorted(set(a["pins"]) | set(b["pins"])):
        if p not in a["pins"] or p not in b["pins"]:
            diffs.append(f"{name}: pin {p} only in {'first' if p in a['pins'] else 'second'}")
            continue
        pa, pb = a["pins"][p], b["pins"][p]
        if pa["ports"] != pb["ports"]:
            diffs.append(f"{name}: pin {p} PORTs {pa['ports']} vs {pb['ports']}")
        for k in sorted(set(pa["attrs"]) | set(pb["attrs"])):
            if pa["attrs"].get(k) != pb["attrs"].get(k):
                diffs.append(f"{name}: pin {p} {k} {pa['attrs'].get(k)!r} vs {pb['attrs'].get(k)!r}")
        diffs += _geom(f"{name}: pin {p}", pa["layers"], pb["layers"])
    diffs += _geom(f"{name}: OBS", a["obs"], b["obs"])
    return diffs


def _geom(what, la, lb):
    diffs = []
    for layer in sorted(set(la) | set(lb)):
        x = la.get(layer, db.Region()) ^ lb.get(layer, db.Region())
        if not x.is_empty():
            diffs.append(f"{what} {layer} geometry differs over {x.area() * 1e-6:.4f} um2 "
                         f"(first at {x.bbox()})")
    return diffs


def compare_lef(text_a, text_b, macro):
    """Differences in MACRO between two LEF texts, geometry compared as merged areas."""
    a, b = parse_lef(text_a).get(macro), parse_lef(text_b).get(macro)
    if a is None or b is None:
        return [f"{macro}: macro missing from {'first' if a is None else 'second'} LEF"]
    return _compare(macro, a, b)


def lef_matches(gds, cell, committed_lef, directions):
    """Regenerate CELL's MACRO from GDS and compare it with the one in the committed LEF
    (a cell's own or the library's). [] means equal; else one line per difference
    (attributes, pins, geometry, or text formatting)."""
    path = Path(committed_lef)
    if not path.is_file():
        raise ToolError(f"{path}: LEF not found")
    ly, c = load_cell(gds, cell)
    fresh, text = "\n".join(macro_lines(ly, c, directions)), path.read_text()
    old = macro_block(text, cell)
    if old is None:
        return [f"{path}: no MACRO {cell}"]
    # the site the cell stands on, if the library declares it, declared there as it should be
    sites = site_problems(text, site_of(ly, c), path)
    if fresh == old:
        return sites
    diffs = compare_lef(fresh, text, cell)
    return (diffs or [f"{path}: same content as regenerated but formatting differs"]) + sites


def _on_site(name, attrs, sites, path):
    """A macro stands on a site declared in its LEF or the kit's tech LEF, as tall as the
    site and a whole number of sites wide. Problems, one line each."""
    site = attrs.get("SITE")
    if site not in sites:
        return [f"{name}: SITE {site} is declared neither in {path} nor in the kit's tech LEF"]
    size = attrs.get("SIZE", "")
    m = re.fullmatch(r"(\d+(?:\.\d*)?) BY (\d+(?:\.\d*)?)", size)
    ss = sites[site].get("SIZE")
    if not m or not isinstance(ss, tuple):
        return [f"{name}: SIZE {size!r} or SITE {site}'s SIZE {ss!r} is not 'W BY H'"]
    w, h = float(m.group(1)), float(m.group(2))
    out = []
    if abs(h - ss[1]) > 1e-6:
        out.append(f"{name}: SIZE height {h:.3f} is not SITE {site}'s {ss[1]:.3f}")
    if abs(w / ss[0] - round(w / ss[0])) > 1e-6 or round(w / ss[0]) < 1:
        out.append(f"{name}: SIZE width {w:.3f} is not a whole number of SITE {site}'s {ss[0]:.3f}")
    return out


def pin_on_shape(lef, gds, macros=None):
    """Check each pin rectangle of every macro in LEF (or of MACROS only: a library LEF
    holds cells that GDS does not) lies inside the GDS shapes of that pin's net on the same
    layer (labelled shape plus what mcon joins to it; routing layers only, wells are
    derived), and that each macro stands on a declared site it fits (_on_site). Returns a
    list of problems."""
    path = Path(lef)
    if not path.is_file():
        raise ToolError(f"{path}: LEF not found")
    found = parse_lef(path.read_text())
    if not found:
        raise ToolError(f"{path}: no MACRO in LEF")
    for name in macros or ():
        if name not in found:
            raise ToolError(f"{path}: no MACRO {name}")
    problems = []
    sites = None
    for name, m in sorted(found.items()):
        if macros is not None and name not in macros:
            continue
        if sites is None:
            sites = {**kit_sites(), **parse_sites(path.read_text())}
        problems += _on_site(name, m["attrs"], sites, path)
        ly, c = load_cell(gds, name)
        box = cell_box(ly, c)
        move = db.Trans(-box.left, -box.bottom)
        pins, _ = pin_shapes(ly, c)
        for p, pin in sorted(m["pins"].items()):
            for lname, reg in sorted(pin["layers"].items()):
                if lname not in dict((n, l) for l, n in ROUTING):
                    continue
                shape = pins.get(p, {}).get(lname)
                if shape is None:
                    problems.append(f"{name}: pin {p} on {lname} has no {lname} shape on its net in {gds}")
                    continue
                off = reg - shape.transformed(move)
                if not off.is_empty():
                    problems.append(f"{name}: pin {p} {lname} leaves its net's shapes by "
                                    f"{off.area() * ly.dbu ** 2:.4f} um2 at {off.bbox()}")
    return problems
