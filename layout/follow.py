def draw(block):
    block.row(["tap", "Xmf", "Xmt", "tap", "dummy", "Xmin1", "Xmin2", "dummy", "tap"])
    block.row(["tap", "dummy", "Xml1", "Xml2", "dummy", "tap"], shared=True)

    # Ties under the source fingers keep d1 off the source row (doc/notes/layout-follow-ties-row.md)
    block.row(["tap", "Xmoff", "Xd1off", "Xtailoff", "Xfootoff", "tap"], shared=True)
    block.row(["tap", "Xms1", "Xms2", "Xms3", "Xms4", "tap"])
    block.row(["Xcm"], gates="up")
