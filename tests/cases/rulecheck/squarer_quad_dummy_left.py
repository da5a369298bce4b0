# deliberate test bug: the dummy at the left end of the squarer's upper quad row (its two leftmost gates) is removed
from damage import gate_rows, main, remove_gates


def upper_quad_row(flat):
    """Index of the upper of the two longest gate rows, which are the quad's."""
    rows = gate_rows(flat)
    longest = max(len(inside) for _, inside in rows)
    return next(index for index, (_, inside) in enumerate(rows) if len(inside) == longest)


main(lambda flat: remove_gates(flat, 2, 0, rows=[upper_quad_row(flat)]))
