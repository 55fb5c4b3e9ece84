"""Contact cuts on each band bank unit's RF path, read from the GDS, with the series resistance they give."""

import sys

import klayout.db as db

# ohms a cut, from Magic's sky130A tech file
OHMS = {"licon": 185.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "mim": 4.5}

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "lvtn": (125, 44),
}


def connectivity(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    shapes = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}

    # Source and drain are the diffusion outside the gates. Resistor bodies
    # conduct nothing, and a via3 joins the top plate inside capm and the
    # bottom plate outside it.
    derived = {
        "sd": shapes["diff"] - shapes["poly"],
        "gate": shapes["poly"] - shapes["poly_res"],
        "via3_top": shapes["via3"] & shapes["capm"],
        "via3_bottom": shapes["via3"] - shapes["capm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    shapes.update(derived)

    pairs = [
        ("sd", "licon"), ("tap", "licon"), ("gate", "licon"), ("licon", "li"),
        ("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"),
        ("m2", "via2"), ("via2", "m3"), ("m3", "via3_bottom"), ("via3_bottom", "m4"),
        ("capm", "via3_top"), ("via3_top", "m4"),
    ]
    for name in {name for pair in pairs for name in pair}:
        l2n.connect(shapes[name])
    for lower, upper in pairs:
        l2n.connect(shapes[lower], shapes[upper])
    l2n.extract_netlist()
    return l2n, shapes


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: contact_count.py GDS")
    layout = db.Layout()
    layout.read(sys.argv[1])
    cell = layout.cell("band_bank")
    if cell is None:
        sys.exit(f"contact_count: no cell band_bank in {sys.argv[1]}")
    l2n, shapes = connectivity(layout, cell)

    # Cuts are counted around the MIMs and switches only, so the resistor
    # taps on the same nets are left out.
    caps = list(shapes["capm"].merged().each())
    if not caps:
        sys.exit("contact_count: no MIM in the layout")
    array = db.Region((shapes["capm"] + (shapes["diff"] & shapes["lvtn"])).bbox())

    plates = {}
    for cap in caps:
        centre = cap.bbox().center()
        net = l2n.probe_net(shapes["m3"], centre)
        if net is None:
            sys.exit(f"contact_count: no bottom plate under the MIM at {centre}")
        mim = (shapes["via3_top"] & db.Region(cap)).count()
        side = "bp" if centre.x < 0 else "bn"
        plates.setdefault(net.cluster_id, [side, net, []])[2].append(mim)

    def cuts(net, name, within):
        return (l2n.shapes_of_net(net, shapes[name], True) & within).count()

    rows = []
    for side, net, mims in plates.values():
        units = len(mims)
        name = f"{side}{units.bit_length() - 1}"
        count = {
            "licon": cuts(net, "licon", shapes["diff"] & shapes["lvtn"]) / units,
            "mcon": cuts(net, "mcon", array) / units,
            "via1": cuts(net, "via1", array) / units,
            "via2": cuts(net, "via2", array) / units,
            "mim": min(mims),
        }
        if min(count.values()) == 0:
            sys.exit(f"contact_count: plate net {name} has a contact kind with no cut: {count}")
        ohms = sum(OHMS[kind] / count[kind] for kind in OHMS)
        rows.append((name, units, count, ohms))

    print(f"{'plate':<6} {'units':>5} " + " ".join(f"{kind:>6}" for kind in OHMS) + "   ohms")
    rows.sort(key=lambda row: (row[0][2:], row[0][:2] == "bn"))
    for name, units, count, ohms in rows:
        print(f"{name:<6} {units:>5} " + " ".join(f"{count[kind]:>6g}" for kind in OHMS) + f" {ohms:6.2f}")

    # A unit's estimate adds its bp and bn halves.
    for bit in sorted({name[2:] for name, *_ in rows}):
        halves = [ohms for name, _, _, ohms in rows if name[2:] == bit]
        if len(halves) != 2:
            sys.exit(f"contact_count: bit {bit} has {len(halves)} plate nets, not 2")
        print(f"unit of bit {bit}: {sum(halves):.2f} ohm")


if __name__ == "__main__":
    main()
