# deliberate test bug: the inner gate of the dummy at the right end of the lower row of quad_test is removed
from damage import main, remove_gate

main(lambda flat: remove_gate(flat, 1, 1, row=1))
