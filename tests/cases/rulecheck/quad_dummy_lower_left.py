# deliberate test bug: the dummy at the left end of the lower row of quad_test (its two leftmost gates) is removed
from damage import main, remove_gates

main(lambda flat: remove_gates(flat, 2, 0, rows=[1]))
