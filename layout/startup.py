def draw(block):
    block.row(["tap", "Xmk3", "Xmkc", "Xmk2", "tap"], gates="up")
    block.row(["tap", "Xmclr", "Xmk1", "tap"])
    block.row(["tap", "Xms", "Xmsc", "Xsenseup", "Xmi", "Xmic", "tap"])
