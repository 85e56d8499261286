"""Aligned text tables for the terminal."""


def aligned(head, rows):
    """Lines of a table whose columns are as wide as their widest cell."""
    widths = [max(len(cells[k]) for cells in [head, *rows]) for k in range(len(head))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in [head, *rows]]
