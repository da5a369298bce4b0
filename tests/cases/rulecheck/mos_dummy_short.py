# deliberate test bug: the inner gate of dummy MD1 of pair_id_test is redrawn at L = 0.13 um about its own centre, against the pair's 1 um
from damage import main, redraw_gate

main(lambda flat: redraw_gate(flat, 1, 0, 0.13))
