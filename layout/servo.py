def draw(block):
    block.row(["Xcm_1", "Xcm_2"])
    block.row(["Xcm_3", "Xcm_4"], gates="up", shared=True)

    # Xrz lies at the end of the row, which the plates leave wide
    block.row(["tap", "dummy", "Xml1", "Xml2", "dummy", "tap", "Xmb", "Xms", "Xmlimit", "tap", "Xrz"], lying=True)
    block.row(["tap", "Xmoff", "Xheadoff", "Xpboff", "Xtailoff", "Xlimitoff", "tap"], shared=True)

    # The pair's well sits on its tail, so it can't share a row with the bias
    block.row(["tap", "dummy", "Xmin1", "Xmin2", "dummy", "tap"])
    block.row(["tap", "Xmh", "tap", "dummy", "Xmpb", "Xmt", "dummy", "tap"])
