def draw(block):
    block.row(["tap", "Xmf", "Xmt_1", "Xmt_2", "Xmt_3", "tap"])
    # Input pair common-centroid over two rows, a tap in the middle of each for LU.b
    block.row(["tap", "dummy", "Xmin1_1", "Xmin2_1", "tap", "Xmin2_2", "Xmin1_2", "dummy", "tap"])
    block.row(["tap", "dummy", "Xmin2_3", "Xmin1_3", "tap", "Xmin1_4", "Xmin2_4", "dummy", "tap"], gates="up")
    block.row(["tap", "Xml1", "Xml2", "tap"], gates="down")
    block.row(["tap", "Xmh", "Xtailup", "Xfootup", "Xtxup", "Xtyup", "Xd1up", "tap"])
