from rows import DEVICE_GAP


def draw(block):
    # Sink k's four units sit at (c, r) and (8 - c, 3 - r) of a 9 by 4 array, so every sink
    # shares the centroid of the reference's column and a linear gradient cancels for each
    order = [[1, 2, 3, 4, "r", 5, 6, 7, 8],
             [5, 6, 7, 8, "r", 1, 2, 3, 4]]
    order += [list(reversed(line)) for line in reversed(order)]
    units = []
    count = {}
    for line in order:
        names = []
        for sink in line:
            count[sink] = count.get(sink, 0) + 1
            names.append(f"Xnr_{count[sink]}" if sink == "r" else f"Xn{sink}_{count[sink]}")
        units.append(names)
    cascodes = ["Xc1", "Xc2", "Xc3", "Xc4", "Xcr", "Xc5", "Xc6", "Xc7", "Xc8"]
    pitch = max(block.width(name) for name in units[0] + cascodes) + DEVICE_GAP
    slots = len(cascodes) + 2

    block.row(["Xcf1", "Xcf2"])
    block.row(["Xcf3", "Xcf4"], gates="up", shared=True)

    # SINK UNITS AND CASCODES
    # A row of substrate taps under and over every pair of rows, because the ends of a
    # 60 um row are out of LU.b's reach from its centre
    block.row(["tap"] * slots, kind="nmos", pitch=pitch)
    block.row(["dummy", *units[0], "dummy"], gates="up", pitch=pitch, shared=True)
    block.row(["dummy", *units[1], "dummy"], pitch=pitch, shared=True)
    block.row(["tap"] * slots, kind="nmos", pitch=pitch, shared=True)
    block.row(["dummy", *cascodes, "dummy"], pitch=pitch, shared=True)
    block.row(["tap"] * slots, kind="nmos", pitch=pitch, shared=True)
    block.row(["dummy", *units[2], "dummy"], gates="up", pitch=pitch, shared=True)
    block.row(["dummy", *units[3], "dummy"], pitch=pitch, shared=True)
    block.row(["tap"] * slots, kind="nmos", pitch=pitch, shared=True)

    # BIAS, CUTS AND FEED
    block.row(["tap", "Xsn", "Xcb", "Xnb", "Xrf1", "Xrf2", "Xrf3", "Xrf4", "Xdn", "Xdc", "Xfdoff", "tap"],
              flip=("Xrf2", "Xrf4"))
    block.row(["tap", "Xpf1", "Xpf2", "Xpf3", "Xpf4", "Xpb1", "tap", "Xpb2", "Xpf5", "Xpf6", "Xpf7",
               "Xpf8", "Xhb", "Xhbup", "Xsp", "tap"], shared=True)
