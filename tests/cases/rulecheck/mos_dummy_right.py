# deliberate test bug: dummy MD2 of pair_id_test (the two rightmost gates of the row) is removed
from damage import main, remove_gates

main(lambda flat: remove_gates(flat, 2, 1))
