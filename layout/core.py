def draw(block):
    resistors = [f"Xrs{index}" for index in range(1, 11)]
    nulling = [f"Xrz{index}" for index in range(1, 11)]
    # Every other unit turned over, so each net between two units has one track
    block.row(nulling, flip=nulling[1::2])
    block.row(["Xcc1", "Xcc2"], gates="up", shared=True)
    block.row(["Xca1", "Xca2", "Xca3", "Xca4"])
    block.row(["Xca5", "Xca6", "Xca7", "Xca8"])
    block.row(["tap", *resistors, "tap", "Xmf", "Xma", "tap"], flip=resistors[0::2])

    # M1's two units at the centre of six rows of three units, mirrored in pairs
    def unit(name):
        return [f"{name}_{index}" for index in range(1, 10)]

    m2 = iter(f"Xm2_{index}" for index in range(1, 17))
    grid = [[f"Xm1_{row - 1}" if (row, column) in ((2, 1), (3, 1)) else next(m2) for column in range(3)]
            for row in range(6)]
    for index, names in enumerate(grid):
        block.row(["tap", "dummy", *unit(names[0]), "tap", *unit(names[1]), "tap", *unit(names[2]), "dummy", "tap"],
                  gates="up" if index % 2 else "down", shared=index % 2 == 1)

    # MP1 and MP2 common-centroid over two rows, a tap in the middle of each for LU.b
    first, second = [f"Xmp1_{index}" for index in range(1, 9)], [f"Xmp2_{index}" for index in range(1, 9)]
    block.row(["tap", "dummy", first[0], second[0], second[1], first[1], "tap",
               first[2], second[2], second[3], first[3], "dummy", "tap"], gates="down")
    block.row(["tap", "dummy", second[4], first[4], first[5], second[5], "tap",
               second[6], first[6], first[7], second[7], "dummy", "tap", "Xmvp", "Xaup", "Xbup", "tap"])
