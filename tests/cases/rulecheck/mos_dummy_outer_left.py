# deliberate test bug: the outer gate of dummy MD1 of pair_id_test (the leftmost gate of the row) is removed, which the rule lets pass
from damage import main, remove_gate

main(lambda flat: remove_gate(flat, 0, 0))
