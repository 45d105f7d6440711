GRID = 5               # the kit's drawing grid, in nm


def centre(low, high):
    """Midpoint of two coordinates, rounded down onto the drawing grid."""
    return (low + high) // 2 // GRID * GRID


def enclosing(boxes):
    """The smallest box around all `boxes`."""
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))
