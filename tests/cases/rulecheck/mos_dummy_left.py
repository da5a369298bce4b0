# deliberate test bug: dummy MD1 of pair_id_test (the two leftmost gates of the row) is removed
from damage import main, remove_gates

main(lambda flat: remove_gates(flat, 2, 0))
