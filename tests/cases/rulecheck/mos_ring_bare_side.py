# deliberate test bug: every contact of the right side of the ring of pair_id_test is removed, Activ and Metal1 stay
from damage import bare_ring_side, main

main(bare_ring_side)
