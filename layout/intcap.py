from rules import M3, M4, Block, mim, port, write


def intcap():
    block = Block("intcap")
    unit, gap = 24.85, 1.5
    pitch = unit + gap
    for row in range(2):
        for column in range(4):
            mim(block, column * pitch, row * pitch, unit, unit)

    # one met3 sheet as the common bottom plate
    right = 3 * pitch + unit
    block.box(M3, -0.14, -0.14, right + 0.14, pitch + unit + 0.14)
    middle = pitch - gap / 2
    port(block, M3, "BOT", -3.0, middle - 1.0, -0.14, middle + 1.0)

    # column straps joined across the gap between the rows
    for column in range(4):
        centre = column * pitch + unit / 2
        block.box(M4, centre - 1.0, unit - 0.06, centre + 1.0, pitch + 0.06)
    block.box(M4, unit / 2, middle - 0.5, right + 3.0, middle + 0.5)
    port(block, M4, "TOP", right + 0.5, middle - 0.5, right + 3.0, middle + 0.5)
    return block


if __name__ == "__main__":
    write(intcap())
