GRID_NM = 5


class OffGrid(ValueError):
    pass


def nm(value):
    """A length in um as whole nm on the manufacturing grid."""
    scaled = value * 1000
    if abs(scaled - round(scaled)) > 1e-6 or int(round(scaled)) % GRID_NM:
        raise OffGrid(f"{value} um is off the {GRID_NM} nm grid")
    return int(round(scaled))


def down(value):
    return value // GRID_NM * GRID_NM


def up(value):
    return -(-value // GRID_NM) * GRID_NM
