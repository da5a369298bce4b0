# deliberate test bug: the inner gate of dummy MD1 of pair_id_test (the second gate from the left of the row) is removed
from damage import main, remove_gate

main(lambda flat: remove_gate(flat, 1, 0))
